* Test case climb_three_wrong: level 12 reads 13 at 2.7 us, level 14 reads 15 at 4.5 us and at 6.1 us: 3 errors
* Self-written input for benches/climb_measure.inc: ideal CODE bits that hold the listed
* code over each level of benches/climb.spice (0 LSB to 2.35 us, 12, 13, 14 to 5.15 us, 15.25,
* 14), changing 1 ns after the input does unless the case says otherwise. No circuit and no
* kit models.
VDD vdd 0 1.8
VC0 code0 0 PWL(2650n 0 2651n 1.8 2800n 1.8 2801n 0 2951n 0 2952n 1.8 3551n 1.8 3552n 0 4450n 0 4451n 1.8 4600n 1.8 4601n 0 5151n 0 5152n 1.8 5751n 1.8 5752n 0 6050n 0 6051n 1.8 6200n 1.8 6201n 0)
VC1 code1 0 PWL(3551n 0 3552n 1.8)
VC2 code2 0 PWL(2351n 0 2352n 1.8)
VC3 code3 0 PWL(2351n 0 2352n 1.8)
.control
tran 1n 7.4u 0 5n
.include ../../benches/climb_measure.inc
.endc
.end
