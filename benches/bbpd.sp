bbpd: sampling flop decisions around its threshold and at 6 GHz
* ==============================================================================
* bbpd.sp  Decisions of the phase detector flop, both histories
* ==============================================================================

.option method=trap

vvdd      vdd  0  {vdd}

* ------------------------------------------------------------------------------
* Drivers as in qclk
* ------------------------------------------------------------------------------

* d comes from the tspc_div output stage with 23 fF of wire, clk from the
* ref_delay output stage with 8 fF. Each stage is fed 40 ps edges from 50 ohm.
* The stages invert, so the sources run upside down. Two sources in series
* feed d: the ramps of a decision run, or the clock of the sense run.
vd        d_mid       0      pwl(0 0 1n 0)
vd2       d_source    d_mid  pulse(0 0 0 20p 20p 63.3p 166.67p)
rd        d_source    d_gate  50
xdp       d_pin  d_gate  vdd  vdd  sg13_lv_pmos w=2u   l=0.13u
xdn       d_pin  d_gate  0    0    sg13_lv_nmos w=1u   l=0.13u
xwd       d_pin  0  cparasitic c=23f

vc        c_source    0  pulse(0 {vdd} 0.48n 40p 40p 0.46n 1n)
rc        c_source    c_gate  50
xcp       c_pin  c_gate  vdd  vdd  sg13_lv_pmos w=3u   l=0.13u
xcn       c_pin  c_gate  0    0    sg13_lv_nmos w=1.5u l=0.13u
xwc       c_pin  0  cparasitic c=8f

xpd       d_pin c_pin q vdd 0  bbpd
xwq       q  0  cparasitic c=5f

* The sense flop takes clk_q and clk_i from the cml2cmos output stages, each
* with 20 um of wire to the flop.
rsd       d_source    sd_gate  50
xsdp      sd_pin sd_gate vdd  vdd  sg13_lv_pmos w=20u  l=0.13u ng=4
xsdn      sd_pin sd_gate 0    0    sg13_lv_nmos w=10u  l=0.13u ng=4
xwsd      sd_pin 0  cparasitic c=3f
rsc       c_source    sc_gate  50
xscp      sc_pin sc_gate vdd  vdd  sg13_lv_pmos w=20u  l=0.13u ng=4
xscn      sc_pin sc_gate 0    0    sg13_lv_nmos w=10u  l=0.13u ng=4
xwsc      sc_pin 0  cparasitic c=3f
xsense    sd_pin sc_pin sq vdd 0  bbpd
xwsq      sq 0  cparasitic c=5f

* ------------------------------------------------------------------------------
* Decision runs
* ------------------------------------------------------------------------------

* Three clock edges a run, 1 ns apart. The first two set the history (q = 0
* before the test edge in history 0, q = 1 in history 1) with d 60 ps early
* or late, and the third is the test, with d offset by delta at the source.
* q is read 0.95 ns after the test edge. Eight halvings of 160 ps find the
* threshold in history 0, and both histories are then swept 1 ps apart over
* 6 ps either side of it. The skew printed is taken at the pins.
.control
set num_threads=1
let vs = @vvdd[dc]
let half = vs / 2
set supply = "$&vs"
set level = "$&half"
alter @vc[pulse] = [ $supply 0 0.48e-9 40e-12 40e-12 0.46e-9 1e-9 ]

* Each tran opens a new plot, so the search state is kept in shell variables.
set low = -80e-12
set high = 80e-12
repeat 8
  let delta = ($low + $high) / 2
  let a3 = 2.48e-9 + delta
  let b3 = 2.52e-9 + delta
  alter @vd[pwl] = [ 0 $supply 0.43e-9 $supply 0.47e-9 0 0.98e-9 0 1.02e-9 $supply 1.54e-9 $supply 1.58e-9 0 1.98e-9 0 2.02e-9 $supply $&a3 $supply $&b3 0 2.98e-9 0 3.02e-9 $supply 3.5e-9 $supply ]
  set trial = "$&delta"
  tran 1p 3.5n 0 5p
  meas tran qend find v(q) at=3.45e-9
  if qend > $level
    set low = "$trial"
  else
    set high = "$trial"
  end
end
let centre = ($low + $high) / 2
set centre = "$&centre"

foreach history 0 1
  if $history = 0
    set first = -60e-12
  else
    set first = 60e-12
  end
  foreach pos -6e-12 -5e-12 -4e-12 -3e-12 -2e-12 -1e-12 0 1e-12 2e-12 3e-12 4e-12 5e-12 6e-12
    let e1 = 0.5e-9 + $first
    let e2 = 1.5e-9 - $first
    let a1 = e1 - 20e-12
    let b1 = e1 + 20e-12
    let a2 = e2 - 20e-12
    let b2 = e2 + 20e-12
    let delta = $centre + $pos
    let a3 = 2.48e-9 + delta
    let b3 = 2.52e-9 + delta
    alter @vd[pwl] = [ 0 $supply $&a1 $supply $&b1 0 0.98e-9 0 1.02e-9 $supply $&a2 $supply $&b2 0 1.98e-9 0 2.02e-9 $supply $&a3 $supply $&b3 0 2.98e-9 0 3.02e-9 $supply 3.5e-9 $supply ]
    set trial = "$&delta"
    tran 1p 3.5n 0 5p
    meas tran td3 when v(d_pin)=$level rise=3
    meas tran tc3 when v(c_pin)=$level rise=3
    meas tran qend find v(q) at=3.45e-9
    let skew = td3 - tc3
    echo bbpd_point $history $trial $&skew $&qend
  end
end

* ------------------------------------------------------------------------------
* Sense runs
* ------------------------------------------------------------------------------

* clk_i and clk_q at 6 GHz, with Q a quarter period ahead of I, then behind.
* q must hold its level over the last nanosecond.
alter @vd[pwl] = [ 0 0 3.5e-9 0 ]
alter @vc[pulse] = [ $supply 0 0.48e-9 20e-12 20e-12 63.3e-12 166.67e-12 ]
alter @vd2[pulse] = [ $supply 0 0.4383e-9 20e-12 20e-12 63.3e-12 166.67e-12 ]
tran 1p 2.5n 0 2p
meas tran qmin min v(sq) from=1.5e-9 to=2.5e-9
meas tran qmax max v(sq) from=1.5e-9 to=2.5e-9
echo bbpd_sense 1 $&qmin $&qmax

alter @vd2[pulse] = [ $supply 0 0.5217e-9 20e-12 20e-12 63.3e-12 166.67e-12 ]
tran 1p 2.5n 0 2p
meas tran qmin min v(sq) from=1.5e-9 to=2.5e-9
meas tran qmax max v(sq) from=1.5e-9 to=2.5e-9
echo bbpd_sense 0 $&qmin $&qmax
echo bbpd_supply $supply
.endc

.end
