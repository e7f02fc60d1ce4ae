* Test case climb_missing_bit: CODE2 absent: no figure may be printed
* Self-written input for benches/climb_measure.inc: ideal CODE bits that hold the listed
* code over each level of benches/climb.spice (0 LSB to 2.35 us, 12, 13, 14 to 5.15 us, 15.25,
* 14), changing 1 ns after the input does unless the case says otherwise. No circuit and no
* kit models.
VDD vdd 0 1.8
VC0 code0 0 PWL(2951n 0 2952n 1.8 3551n 1.8 3552n 0 5151n 0 5152n 1.8 5751n 1.8 5752n 0)
VC1 code1 0 PWL(3551n 0 3552n 1.8)
VC3 code3 0 PWL(2351n 0 2352n 1.8)
.control
tran 1n 7.4u 0 5n
.include ../../benches/climb_measure.inc
.endc
.end
