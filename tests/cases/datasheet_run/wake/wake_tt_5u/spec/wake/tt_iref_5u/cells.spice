* The cells of bench wake
* dietra_array, extracted by Magic
.subckt dietra_array A
.ends
