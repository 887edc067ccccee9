d_cosim bit order with a known pattern
* ==============================================================================
* cosim_bit_order.sp  Known pattern for the d_cosim vector order
* ==============================================================================

* The first two input nodes go high at 1 ns. With the first node of each list
* on the most significant bit, out0 to out7 read 1 1 0 0 0 0 0 1 at 2 ns.

.param vdd=1.2
.option method=trap

vin0 in0 0 pwl(0 0 1n 0 1.1n {vdd})
vin1 in1 0 pwl(0 0 1n 0 1.1n {vdd})
vin2 in2 0 0
vin3 in3 0 0

abridge_in [in0 in1 in2 in3] [din0 din1 din2 din3] to_digital
.model to_digital adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

alogic [din0 din1 din2 din3] [dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7] pattern
.model pattern d_cosim simulation="ivlng" sim_args=["cosim_bit_order.vvp"] delay=10p

abridge_out [dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7]
+ [out0 out1 out2 out3 out4 out5 out6 out7] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=10p t_fall=10p)

rout0 out0 0 1meg
rout1 out1 0 1meg
rout2 out2 0 1meg
rout3 out3 0 1meg
rout4 out4 0 1meg
rout5 out5 0 1meg
rout6 out6 0 1meg
rout7 out7 0 1meg

.control
tran 10p 3n
meas tran bit_out0 find v(out0) at=2n
meas tran bit_out1 find v(out1) at=2n
meas tran bit_out2 find v(out2) at=2n
meas tran bit_out3 find v(out3) at=2n
meas tran bit_out4 find v(out4) at=2n
meas tran bit_out5 find v(out5) at=2n
meas tran bit_out6 find v(out6) at=2n
meas tran bit_out7 find v(out7) at=2n
.endc

.end
