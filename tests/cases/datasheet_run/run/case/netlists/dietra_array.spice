* dietra_array, extracted by Magic
