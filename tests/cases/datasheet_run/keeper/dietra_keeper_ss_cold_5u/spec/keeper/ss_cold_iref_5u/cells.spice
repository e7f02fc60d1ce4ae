* The cells of bench keeper
* dietra_input
.subckt dietra_input A
.ends
