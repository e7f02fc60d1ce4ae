* dietra_input
