* ==============================================================================
* ref_delay.sp  Injection pulse copy, centre detector and trim
* ==============================================================================

.subckt ref_delay ref_clk w0 w1 t0 t1 t2 t3 ref_late vdd vss

* ------------------------------------------------------------------------------
* Pulse path copy
* ------------------------------------------------------------------------------

XPG    ref_clk vdd w0 w1 vss vss vss g1 g2 vdd vss pulse_gen
XSW1   port   port   g1     vdd    vss  inj_switch
XSW2   port   port   g2     vdd    vss  inj_switch

* port rest level
XRP    vdd    port   vss         rhigh w=1u l=44u                  $ 60 kohm, 10 uA
XMP    port   port   vss    vss  sg13_lv_nmos w=1u    l=2u         $ about 0.6 V like a ring port
XCP    port   vss    cap_cmim w=25u l=25u                          $ absorbs the switch channel charge

* ------------------------------------------------------------------------------
* Pulse centre
* ------------------------------------------------------------------------------

* The sensor is ratioed against an always-on load because the gate rests at
* 0.4 vdd, where a CMOS inverter would barely pull up. It trips near 0.7 V and
* its load moves the centre of the pulse at g1 by less than 0.5 ps.
XMS1   s1     vss    vdd    vdd  sg13_lv_pmos w=1.5u  l=0.13u
XMS2   s1     g1     vss    vss  sg13_lv_nmos w=5u    l=0.13u

* start latch, set by s1 and cleared while ref_clk is low
XML1   a      s1     vdd    vdd  sg13_lv_pmos w=12u   l=0.13u      $ sets within a 35 ps pulse
XML2   a      rn     vss    vss  sg13_lv_nmos w=1u    l=0.13u
XML3   rn     ref_clk vdd   vdd  sg13_lv_pmos w=1u    l=0.13u
XML4   rn     ref_clk vss   vss  sg13_lv_nmos w=0.5u  l=0.13u
XML5   ak     a      vdd    vdd  sg13_lv_pmos w=1.5u  l=0.13u      $ low threshold, flips on a weak set
XML6   ak     a      vss    vss  sg13_lv_nmos w=3u    l=0.13u
XML7   a      ak     vdd    vdd  sg13_lv_pmos w=1u    l=0.13u
XML8   a      ak     vss    vss  sg13_lv_nmos w=0.15u l=0.5u       $ weak, loses to the set

* A late copy of ref_clk sets the latch when no pulse is seen, so ref_late
* keeps running with a gate pulse too small for the sensor.
XMB1   bk     rn     vdd    vdd  sg13_lv_pmos w=0.5u  l=1u         $ about 0.9 ns at tt
XMB2   bk     rn     vss    vss  sg13_lv_nmos w=0.3u  l=1u
XCB    bk     vss    cap_cmim w=3u l=3u
XMB3   bkn    bk     vdd    vdd  sg13_lv_pmos w=0.5u  l=0.13u
XMB4   bkn    bk     vss    vss  sg13_lv_nmos w=0.3u  l=0.13u
XMB5   a      bkn    xb     vdd  sg13_lv_pmos w=2u    l=0.13u
XMB6   xb     rn     vdd    vdd  sg13_lv_pmos w=2u    l=0.13u

* end of pulse
XMI0   s1n    s1     vdd    vdd  sg13_lv_pmos w=2u    l=0.13u
XMI1   s1n    s1     vss    vss  sg13_lv_nmos w=1u    l=0.13u

* Two equal sources charge m, one from the start of the pulse and one from its
* end, so m crosses the next threshold half a pulse width after a fixed delay.
* The crossing must come after the second source turns on, which sets the cap.
XMI2   m      ak     vss    vss  sg13_lv_nmos w=1u    l=0.13u
XMI3   ia     vss    vdd    vdd  sg13_lv_pmos w=1.6u  l=0.13u
XMI4   m      ak     ia     vdd  sg13_lv_pmos w=1.6u  l=0.13u
XMI5   ib     ak     vdd    vdd  sg13_lv_pmos w=1.6u  l=0.13u
XMI6   m      s1n    ib     vdd  sg13_lv_pmos w=1.6u  l=0.13u
XCI    m      vss    cap_cmim w=3.2u l=3.2u                        $ 15 fF, sized for the widest pulse at ss

* ------------------------------------------------------------------------------
* Trim and output
* ------------------------------------------------------------------------------

* The trim loads the ramp on m, so one step is about 1 ps at tt and scales with
* the ramp over the corners. No divider replica stages are fitted, because the
* detector alone already puts ref_late about 250 ps after the pulse centre.
XMT0   k0     t0     m      vss  sg13_lv_nmos w=0.15u l=0.13u      $ one unit
XMC0   vss    k0     vss    vss  sg13_lv_nmos w=0.15u l=0.13u
XMT1   k1     t1     m      vss  sg13_lv_nmos w=0.3u  l=0.13u ng=2
XMC1   vss    k1     vss    vss  sg13_lv_nmos w=0.3u  l=0.13u ng=2
XMT2   k2     t2     m      vss  sg13_lv_nmos w=0.6u  l=0.13u ng=4
XMC2   vss    k2     vss    vss  sg13_lv_nmos w=0.6u  l=0.13u ng=4
XMT3   k3     t3     m      vss  sg13_lv_nmos w=1.2u  l=0.13u ng=8
XMC3   vss    k3     vss    vss  sg13_lv_nmos w=1.2u  l=0.13u ng=8

XMD1   r1     m      vdd    vdd  sg13_lv_pmos w=1u    l=0.13u      $ small, m is slow
XMD2   r1     m      vss    vss  sg13_lv_nmos w=0.5u  l=0.13u
XMO1   ref_late r1   vdd    vdd  sg13_lv_pmos w=3u    l=0.13u      $ bbpd pin and wire
XMO2   ref_late r1   vss    vss  sg13_lv_nmos w=1.5u  l=0.13u

.ends ref_delay
