* Test case climb_first_edges: each code arrives 60 ns after the first edge of its level, which is not read: 0 errors
* Self-written input for benches/climb_measure.inc: ideal CODE bits that hold the listed
* code over each level of benches/climb.spice (0 LSB to 2.35 us, 12, 13, 14 to 5.15 us, 15.25,
* 14), changing 1 ns after the input does unless the case says otherwise. No circuit and no
* kit models.
VDD vdd 0 1.8
VC0 code0 0 PWL(3160n 0 3161n 1.8 3760n 1.8 3761n 0 5360n 0 5361n 1.8 5960n 1.8 5961n 0)
VC1 code1 0 PWL(3760n 0 3761n 1.8)
VC2 code2 0 PWL(2560n 0 2561n 1.8)
VC3 code3 0 PWL(2560n 0 2561n 1.8)
.control
tran 1n 7.4u 0 5n
.include ../../benches/climb_measure.inc
.endc
.end
