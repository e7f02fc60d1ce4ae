* The cells of bench fall
* dietra_array, extracted by Magic
.subckt dietra_array A
.ends
* dietra_input
.subckt dietra_input A
.ends
