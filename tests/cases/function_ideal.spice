* Test case function_ideal: every level reads its own code: 0 errors, pin current 0.01 % low (0.5 V on 1 GOhm)
* Self-written input for benches/function_measure.inc: ideal CODE bits that hold the
* listed code over each staircase level (levels as in benches/function.spice), and the
* I_REF pin model into 100 kOhm. No circuit and no kit models.
VDD vdd 0 1.8
VIREFV irefv 0 5u
XIREF iref case_pin
RL iref 0 100k
.subckt case_pin IREF
IS 0 S 5u
RS S 0 1G
CS S 0 2p
VAM S IREF 0
.ends case_pin
VC0 code0 0 PWL(0 0 5000n 0 5001n 1.8 6000n 1.8 6001n 0 7000n 0 7001n 1.8 8000n 1.8 8001n 0 9000n 0 9001n 1.8 10000n 1.8 10001n 0 11000n 0 11001n 1.8 12000n 1.8 12001n 0 13000n 0 13001n 1.8 14000n 1.8 14001n 0 15000n 0 15001n 1.8 16000n 1.8 16001n 0 17000n 0 17001n 1.8 18000n 1.8 18001n 0 19000n 0 19001n 1.8 20000n 1.8 20001n 0 21000n 0 21001n 1.8 22000n 1.8 22001n 0 23000n 0 23001n 1.8 24000n 1.8 24001n 0 25000n 0 25001n 1.8 26000n 1.8 26001n 0 27000n 0 27001n 1.8 28000n 1.8 28001n 0 29000n 0 29001n 1.8 30000n 1.8 30001n 0 31000n 0 31001n 1.8 32000n 1.8 32001n 0 33000n 0 33001n 1.8 34000n 1.8 34001n 0)
VC1 code1 0 PWL(0 0 5000n 0 5001n 0 6000n 0 6001n 1.8 7000n 1.8 7001n 1.8 8000n 1.8 8001n 0 9000n 0 9001n 0 10000n 0 10001n 1.8 11000n 1.8 11001n 1.8 12000n 1.8 12001n 0 13000n 0 13001n 0 14000n 0 14001n 1.8 15000n 1.8 15001n 1.8 16000n 1.8 16001n 0 17000n 0 17001n 0 18000n 0 18001n 1.8 19000n 1.8 19001n 1.8 20000n 1.8 20001n 1.8 21000n 1.8 21001n 0 22000n 0 22001n 0 23000n 0 23001n 1.8 24000n 1.8 24001n 1.8 25000n 1.8 25001n 0 26000n 0 26001n 0 27000n 0 27001n 1.8 28000n 1.8 28001n 1.8 29000n 1.8 29001n 0 30000n 0 30001n 0 31000n 0 31001n 1.8 32000n 1.8 32001n 1.8 33000n 1.8 33001n 0 34000n 0 34001n 0)
VC2 code2 0 PWL(0 0 5000n 0 5001n 0 6000n 0 6001n 0 7000n 0 7001n 0 8000n 0 8001n 1.8 9000n 1.8 9001n 1.8 10000n 1.8 10001n 1.8 11000n 1.8 11001n 1.8 12000n 1.8 12001n 0 13000n 0 13001n 0 14000n 0 14001n 0 15000n 0 15001n 0 16000n 0 16001n 1.8 17000n 1.8 17001n 1.8 18000n 1.8 18001n 1.8 19000n 1.8 19001n 1.8 20000n 1.8 20001n 1.8 21000n 1.8 21001n 1.8 22000n 1.8 22001n 1.8 23000n 1.8 23001n 0 24000n 0 24001n 0 25000n 0 25001n 0 26000n 0 26001n 0 27000n 0 27001n 1.8 28000n 1.8 28001n 1.8 29000n 1.8 29001n 1.8 30000n 1.8 30001n 1.8 31000n 1.8 31001n 0 32000n 0 32001n 0 33000n 0 33001n 0 34000n 0 34001n 0)
VC3 code3 0 PWL(0 0 5000n 0 5001n 0 6000n 0 6001n 0 7000n 0 7001n 0 8000n 0 8001n 0 9000n 0 9001n 0 10000n 0 10001n 0 11000n 0 11001n 0 12000n 0 12001n 1.8 13000n 1.8 13001n 1.8 14000n 1.8 14001n 1.8 15000n 1.8 15001n 1.8 16000n 1.8 16001n 1.8 17000n 1.8 17001n 1.8 18000n 1.8 18001n 1.8 19000n 1.8 19001n 1.8 20000n 1.8 20001n 1.8 21000n 1.8 21001n 1.8 22000n 1.8 22001n 1.8 23000n 1.8 23001n 1.8 24000n 1.8 24001n 1.8 25000n 1.8 25001n 1.8 26000n 1.8 26001n 1.8 27000n 1.8 27001n 0 28000n 0 28001n 0 29000n 0 29001n 0 30000n 0 30001n 0 31000n 0 31001n 0 32000n 0 32001n 0 33000n 0 33001n 0 34000n 0 34001n 0)
.control
tran 1n 35u 0 5n
.include ../../benches/function_measure.inc
.endc
.end
