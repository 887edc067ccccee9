bbpd_swap: sense flop through a reversal of the clock order
* ==============================================================================
* bbpd_swap.sp  Sense flop through a reversal of clk_i and clk_q order
* ==============================================================================

.option method=trap

vvdd      vdd  0  {vdd}

* ------------------------------------------------------------------------------
* Drivers as in qclk
* ------------------------------------------------------------------------------

* clk_q and clk_i come from the cml2cmos output stages, each fed 20 ps edges
* from 50 ohm and each with 20 um of wire to the flop. The stages invert, so
* the sources run upside down.
vq        q_source    0  pwl(0 0 1n 0)
rq        q_source    q_gate  50
xqp       q_pin  q_gate  vdd  vdd  sg13_lv_pmos w=20u  l=0.13u ng=4
xqn       q_pin  q_gate  0    0    sg13_lv_nmos w=10u  l=0.13u ng=4
xwq       q_pin  0  cparasitic c=3f

vi        i_source    0  pulse(0 0 0 20p 20p 63.3p 166.67p)
ri        i_source    i_gate  50
xip       i_pin  i_gate  vdd  vdd  sg13_lv_pmos w=20u  l=0.13u ng=4
xin       i_pin  i_gate  0    0    sg13_lv_nmos w=10u  l=0.13u ng=4
xwi       i_pin  0  cparasitic c=3f

xsense    q_pin i_pin sq vdd 0  bbpd
xwsq      sq 0  cparasitic c=5f

* ------------------------------------------------------------------------------
* Swap runs
* ------------------------------------------------------------------------------

* Each run holds one order for 16 clk_i cycles from a fresh start, so that
* the latch settles, then reverses it without a reset and watches 48 cycles.
* The ring changes its rotation sense only across a mode change or a
* restart, as the old sense dies out and the new one grows, so clk_q slides
* by half a period over 4 cycles (an eighth of a period a cycle) and crosses
* the aperture once. After the slide the drive repeats every cycle, and the
* slowest node of the flop (the reference, about 1 ns) has settled well
* within the watch, so a latch still at the old level at its end stays there.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
let vs = @vvdd[dc]
set supply = "$&vs"

let hold = 16
let slide = 4
let watch = 48
let cycles = hold + slide + watch
let first = 0.48e-9
let edge = 20e-12

foreach ghz 6.0 4.5
  if $ghz > 5
    set mode = high
  else
    set mode = low
  end
  let period = 1e-9 / $ghz
  let width = period / 2 - edge
  alter @vi[pulse] = [ $supply 0 $&first $&edge $&edge $&width $&period ]

  foreach lead 1 0
    if $lead = 1
      set order = ahead
      let start = first - period / 4
      let step = period / (2 * slide)
    else
      set order = behind
      let start = first + period / 4
      let step = -period / (2 * slide)
    end

* clk_q source corners, four a cycle
    let points = vector(8 * cycles + 2)
    let points[0] = 0
    let points[1] = vs
    let fall = start
    let n = 0
    while n < cycles
      let length = period
      if (n >= hold) & (n < hold + slide)
        let length = period + step
      end
      let k = 8 * n + 2
      let points[k] = fall
      let points[k + 1] = vs
      let points[k + 2] = fall + edge
      let points[k + 3] = 0
      let points[k + 4] = fall + length / 2
      let points[k + 5] = 0
      let points[k + 6] = fall + length / 2 + edge
      let points[k + 7] = vs
      if n = hold
        let change = fall
      end
      let fall = fall + length
      let n = n + 1
    end
    alter @vq[pwl] = points

    let stop = first + cycles * period
    tran 1p $&stop 0 2p
    wrdata swap_{$mode}_{$order}.txt v(i_pin) v(q_pin) v(sq) v(xsense.qi) v(xsense.qib) v(xsense.sa) v(xsense.sb) v(xsense.xa) v(xsense.xb) v(xsense.ref)
    echo bbpd_swap $mode $order $&change $&period $&hold $&slide $&watch
  end
end
echo bbpd_supply $supply
.endc

.end
