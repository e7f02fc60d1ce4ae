* The cells of bench fall
* dietra_array
.subckt dietra_array A
.ends
