cosim smoke: drift filter moving the fine code through d_cosim
* ==============================================================================
* cosim_smoke.sp  Logic co-simulation with kit cells at the bridges
* ==============================================================================

* The object qclk_cosim.vvp is built beside this deck with the presets
* coarse 38, fine 56, mode high, width 2, trim 11, high-mode skew -6, hand-off
* 30, wait 2, a running ring at reset and a slow-gear shift of 1. The shift of
* 1 (two decisions a fine step) lets the code move within a microsecond. It is
* no setting for a chip.

* ------------------------------------------------------------------------------
* Corner
* ------------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.temp 27
.param vdd=1.2

.include sg13g2_stdcell.spice
.option method=trap

vvdd vdd 0 {vdd}

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------

* clk_ctl at 62.5 MHz from 50 ohm with 100 ps 20-80 % edges, rising at 8 ns
* plus 16 ns steps. bbpd and por_n change on falling edges, half a period
* before they are sampled.
vclk      clk_source 0 pulse(0 {vdd} 8n 167p 167p 7.833n 16n)
rclk      clk_source clk_pad 50
xclk_a    clk_mid    clk_pad vdd 0 sg13g2_inv_1
xclk_b    clk_ctl    clk_mid vdd 0 sg13g2_inv_1

vpor      por_source 0 pwl(0 0 32n 0 32.167n {vdd})
rpor      por_source por_pad 1k
xpor      por_n      por_pad vdd 0 sg13g2_buf_1

* q = 1 until 480 ns, alternating until 800 ns, then 0
vlevel    level_source  0 pwl(0 {vdd} 800n {vdd} 800.167n 0)
vwindow   window_source 0 pwl(0 0 480n 0 480.167n {vdd} 800n {vdd} 800.167n 0)
vtoggle   toggle_source 0 pulse(0 {vdd} 480n 167p 167p 15.833n 32n)
rlevel    level_source  level  1k
rwindow   window_source window 1k
rtoggle   toggle_source toggle 1k
xbbpd     bbpd level toggle window vdd 0 sg13g2_mux2_1

* ------------------------------------------------------------------------------
* Logic
* ------------------------------------------------------------------------------

* The first node of each list is the most significant bit of the vector.
* sense, div_clk, count and the serial pins are held idle.
vidle     idle 0 0

abridge_in [clk_ctl por_n bbpd idle idle idle idle idle idle idle idle idle idle vdd idle idle]
+ [d_clk_ctl d_por_n d_bbpd d_sense d_div_clk d_count7 d_count6 d_count5
+ d_count4 d_count3 d_count2 d_count1 d_count0 d_csb d_sclk d_sdi] to_digital
.model to_digital adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

alogic [d_clk_ctl d_por_n d_bbpd d_sense d_div_clk d_count7 d_count6 d_count5
+ d_count4 d_count3 d_count2 d_count1 d_count0 d_csb d_sclk d_sdi]
+ [d_coarse5 d_coarse4 d_coarse3 d_coarse2 d_coarse1 d_coarse0 d_fine5 d_fine4
+ d_fine3 d_fine2 d_fine1 d_fine0 d_mode_high d_osc_en d_bias_en d_inj_en1 d_inj_en2
+ d_width1 d_width0 d_skew2_4 d_skew2_3 d_skew2_2 d_skew2_1 d_skew2_0 d_trim3 d_trim2 d_trim1
+ d_trim0 d_iq_swap d_div_flip d_cnt_gate d_cnt_clr] qclk_logic
.model qclk_logic d_cosim simulation="ivlng" sim_args=["qclk_cosim.vvp"] delay=10p

abridge_out [d_coarse5 d_coarse4 d_coarse3 d_coarse2 d_coarse1 d_coarse0 d_fine5 d_fine4
+ d_fine3 d_fine2 d_fine1 d_fine0 d_mode_high d_osc_en d_bias_en d_inj_en1 d_inj_en2
+ d_width1 d_width0 d_skew2_4 d_skew2_3 d_skew2_2 d_skew2_1 d_skew2_0 d_trim3 d_trim2 d_trim1
+ d_trim0 d_iq_swap d_div_flip d_cnt_gate d_cnt_clr]
+ [drive_coarse5 drive_coarse4 drive_coarse3 drive_coarse2 drive_coarse1 drive_coarse0 drive_fine5 drive_fine4
+ drive_fine3 drive_fine2 drive_fine1 drive_fine0 drive_mode_high drive_osc_en drive_bias_en drive_inj_en1 drive_inj_en2
+ drive_width1 drive_width0 drive_skew2_4 drive_skew2_3 drive_skew2_2 drive_skew2_1 drive_skew2_0 drive_trim3 drive_trim2 drive_trim1
+ drive_trim0 drive_iq_swap drive_div_flip drive_cnt_gate drive_cnt_clr] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=10p t_fall=10p)

* ------------------------------------------------------------------------------
* Output cells and loads
* ------------------------------------------------------------------------------

xbuf_coarse5     coarse5    drive_coarse5    vdd 0 sg13g2_buf_1
xbuf_coarse4     coarse4    drive_coarse4    vdd 0 sg13g2_buf_1
xbuf_coarse3     coarse3    drive_coarse3    vdd 0 sg13g2_buf_1
xbuf_coarse2     coarse2    drive_coarse2    vdd 0 sg13g2_buf_1
xbuf_coarse1     coarse1    drive_coarse1    vdd 0 sg13g2_buf_1
xbuf_coarse0     coarse0    drive_coarse0    vdd 0 sg13g2_buf_1
xbuf_fine5       fine5      drive_fine5      vdd 0 sg13g2_buf_1
xbuf_fine4       fine4      drive_fine4      vdd 0 sg13g2_buf_1
xbuf_fine3       fine3      drive_fine3      vdd 0 sg13g2_buf_1
xbuf_fine2       fine2      drive_fine2      vdd 0 sg13g2_buf_1
xbuf_fine1       fine1      drive_fine1      vdd 0 sg13g2_buf_1
xbuf_fine0       fine0      drive_fine0      vdd 0 sg13g2_buf_1
xbuf_mode_high   mode_high  drive_mode_high  vdd 0 sg13g2_buf_1
xbuf_osc_en      osc_en     drive_osc_en     vdd 0 sg13g2_buf_1
xbuf_bias_en     bias_en    drive_bias_en    vdd 0 sg13g2_buf_1
xbuf_inj_en1     inj_en1    drive_inj_en1    vdd 0 sg13g2_buf_1
xbuf_inj_en2     inj_en2    drive_inj_en2    vdd 0 sg13g2_buf_1
xbuf_width1      width1     drive_width1     vdd 0 sg13g2_buf_1
xbuf_width0      width0     drive_width0     vdd 0 sg13g2_buf_1
xbuf_skew2_4     skew2_4    drive_skew2_4    vdd 0 sg13g2_buf_1
xbuf_skew2_3     skew2_3    drive_skew2_3    vdd 0 sg13g2_buf_1
xbuf_skew2_2     skew2_2    drive_skew2_2    vdd 0 sg13g2_buf_1
xbuf_skew2_1     skew2_1    drive_skew2_1    vdd 0 sg13g2_buf_1
xbuf_skew2_0     skew2_0    drive_skew2_0    vdd 0 sg13g2_buf_1
xbuf_trim3       trim3      drive_trim3      vdd 0 sg13g2_buf_1
xbuf_trim2       trim2      drive_trim2      vdd 0 sg13g2_buf_1
xbuf_trim1       trim1      drive_trim1      vdd 0 sg13g2_buf_1
xbuf_trim0       trim0      drive_trim0      vdd 0 sg13g2_buf_1
xbuf_iq_swap     iq_swap    drive_iq_swap    vdd 0 sg13g2_buf_1
xbuf_div_flip    div_flip   drive_div_flip   vdd 0 sg13g2_buf_1
xbuf_cnt_gate    cnt_gate   drive_cnt_gate   vdd 0 sg13g2_buf_1
xbuf_cnt_clr     cnt_clr    drive_cnt_clr    vdd 0 sg13g2_buf_1

cload_coarse5    coarse5    0 10f
cload_coarse4    coarse4    0 10f
cload_coarse3    coarse3    0 10f
cload_coarse2    coarse2    0 10f
cload_coarse1    coarse1    0 10f
cload_coarse0    coarse0    0 10f
cload_fine5      fine5      0 10f
cload_fine4      fine4      0 10f
cload_fine3      fine3      0 10f
cload_fine2      fine2      0 10f
cload_fine1      fine1      0 10f
cload_fine0      fine0      0 10f
cload_mode_high  mode_high  0 10f
cload_osc_en     osc_en     0 10f
cload_bias_en    bias_en    0 10f
cload_inj_en1    inj_en1    0 10f
cload_inj_en2    inj_en2    0 10f
cload_width1     width1     0 10f
cload_width0     width0     0 10f
cload_skew2_4    skew2_4    0 10f
cload_skew2_3    skew2_3    0 10f
cload_skew2_2    skew2_2    0 10f
cload_skew2_1    skew2_1    0 10f
cload_skew2_0    skew2_0    0 10f
cload_trim3      trim3      0 10f
cload_trim2      trim2      0 10f
cload_trim1      trim1      0 10f
cload_trim0      trim0      0 10f
cload_iq_swap    iq_swap    0 10f
cload_div_flip   div_flip   0 10f
cload_cnt_gate   cnt_gate   0 10f
cload_cnt_clr    cnt_clr    0 10f

* ------------------------------------------------------------------------------
* Codes
* ------------------------------------------------------------------------------

bcoarse coarse_code 0 v=(32*v(coarse5)+16*v(coarse4)+8*v(coarse3)+4*v(coarse2)+2*v(coarse1)+v(coarse0))/{vdd}
bfine   fine_code   0 v=(32*v(fine5)+16*v(fine4)+8*v(fine3)+4*v(fine2)+2*v(fine1)+v(fine0))/{vdd}
bwidth  width_code  0 v=(2*v(width1)+v(width0))/{vdd}
bskew   skew_code   0 v=(-16*v(skew2_4)+8*v(skew2_3)+4*v(skew2_2)+2*v(skew2_1)+v(skew2_0))/{vdd}
btrim   trim_code   0 v=(8*v(trim3)+4*v(trim2)+2*v(trim1)+v(trim0))/{vdd}

* ------------------------------------------------------------------------------
* Run and measures
* ------------------------------------------------------------------------------

.control
tran 500p 1112n

* sequence
meas tran bias_level find v(bias_en) at=48n
meas tran osc_level  find v(osc_en) at=48n
meas tran inj_rise   when v(inj_en1)={vdd/2} rise=1
meas tran inj2_rise  when v(inj_en2)={vdd/2} rise=1

* codes in reset, after the ramp up, in the hold window and after the ramp down
meas tran coarse_reset find v(coarse_code) at=48n
meas tran fine_reset   find v(fine_code) at=48n
meas tran coarse_up    find v(coarse_code) at=496n
meas tran fine_up      find v(fine_code) at=496n
meas tran fine_hold_1  find v(fine_code) at=640n
meas tran fine_hold_2  find v(fine_code) at=656n
meas tran fine_hold_3  find v(fine_code) at=672n
meas tran fine_hold_4  find v(fine_code) at=688n
meas tran coarse_down  find v(coarse_code) at=1104n
meas tran fine_down    find v(fine_code) at=1104n

* static outputs
meas tran mode_level     find v(mode_high) at=496n
meas tran width_value    find v(width_code) at=496n
meas tran skew_value     find v(skew_code) at=496n
meas tran trim_value     find v(trim_code) at=496n
meas tran iq_swap_level  find v(iq_swap) at=496n
meas tran div_flip_level find v(div_flip) at=496n
meas tran cnt_gate_level find v(cnt_gate) at=496n
meas tran cnt_clr_level  find v(cnt_clr) at=496n
.endc

.end
