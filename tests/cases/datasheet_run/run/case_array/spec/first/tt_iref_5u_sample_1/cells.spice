* The cells of bench first
* dietra_array, extracted by Magic
