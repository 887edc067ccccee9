* ==============================================================================
* ref_delay.sp  Injection pulse copy, centre detector and divider replica
* ==============================================================================

.subckt ref_delay ref_clk w0 w1 t0 t1 t2 t3 mode_high ref_late vdd vss

* ------------------------------------------------------------------------------
* Pulse path copy
* ------------------------------------------------------------------------------

XPG    ref_clk vdd vdd w0 w1 vss vss vss vss vss g1 g2 vdd vss pulse_gen ; port 1 gate pulse at the live width code
XSW1   port   port   g1     vdd    vss  inj_switch                 ; the real gate load on g1
XSW2   port   port   g2     vdd    vss  inj_switch                 ; g2 loaded as at the ring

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
XMS1   s1     vss    vdd    vdd  sg13_lv_pmos w=1.5u  l=0.13u      ; always-on load, sets the trip with XMS2
XMS2   s1     g1     vss    vss  sg13_lv_nmos w=5u    l=0.13u      ; 5 um against XMS1, trips near 0.7 V

* start latch, set by s1 and cleared while ref_clk is low
XML1   a      s1     vdd    vdd  sg13_lv_pmos w=12u   l=0.13u      $ sets within a 35 ps pulse
XML2   a      rn     vss    vss  sg13_lv_nmos w=1u    l=0.13u      ; clear, has the whole low half
XML3   rn     ref_clk vdd   vdd  sg13_lv_pmos w=1u    l=0.13u      ; small load on ref_clk
XML4   rn     ref_clk vss   vss  sg13_lv_nmos w=0.5u  l=0.13u
XML5   ak     a      vdd    vdd  sg13_lv_pmos w=1.5u  l=0.13u      $ low threshold, flips on a weak set
XML6   ak     a      vss    vss  sg13_lv_nmos w=3u    l=0.13u      ; twice XML5, low trip on a
XML7   a      ak     vdd    vdd  sg13_lv_pmos w=1u    l=0.13u      ; holds the set, loses to XML2 at the clear
XML8   a      ak     vss    vss  sg13_lv_nmos w=0.15u l=0.5u       $ weak, loses to the set

* A late copy of ref_clk sets the latch when no pulse is seen, so ref_late
* keeps running with a gate pulse too small for the sensor.
XMB1   bk     rn     vdd    vdd  sg13_lv_pmos w=0.5u  l=1u         $ about 0.9 ns at tt
XMB2   bk     rn     vss    vss  sg13_lv_nmos w=0.3u  l=1u         ; long channel with XMB1
XCB    bk     vss    cap_cmim w=3u l=3u                            ; 14 fF, the 0.9 ns with XMB1
XMB3   bkn    bk     vdd    vdd  sg13_lv_pmos w=0.5u  l=0.13u      ; squares the slow bk ramp
XMB4   bkn    bk     vss    vss  sg13_lv_nmos w=0.3u  l=0.13u
XMB5   a      bkn    xb     vdd  sg13_lv_pmos w=2u    l=0.13u      ; series pair, overrides the weak XML8
XMB6   xb     rn     vdd    vdd  sg13_lv_pmos w=2u    l=0.13u      ; backup only while ref_clk is high

* end of pulse
XMI0   s1n    s1     vdd    vdd  sg13_lv_pmos w=2u    l=0.13u      ; s1n rises ahead of the ak fall
XMI1   s1n    s1     vss    vss  sg13_lv_nmos w=1u    l=0.13u      ; pulse end comes after m has crossed

* Two equal sources charge m, one from the start of the pulse and one from its
* end. The sensor sees the end of the pulse late, so at every corner m crosses
* before the second source turns on and ref_late follows the pulse start. The
* width loads of the stand-in make up the half width.
XMI2   m      ak     vss    vss  sg13_lv_nmos w=1u    l=0.13u      ; clears m while the latch is clear
XMI3   ia     vss    vdd    vdd  sg13_lv_pmos w=9u    l=0.13u      $ short ramp, room for the stand-in
XMI4   m      ak     ia     vdd  sg13_lv_pmos w=9u    l=0.13u      ; switch of the XMI3 source, as wide
XMI5   ib     ak     vdd    vdd  sg13_lv_pmos w=9u    l=0.13u      $ copy of XMI3
XMI6   m      s1n    ib     vdd  sg13_lv_pmos w=9u    l=0.13u      $ copy of XMI4

* ------------------------------------------------------------------------------
* Trim
* ------------------------------------------------------------------------------

* The trim loads the ramp on m, so one step scales with the ramp over corners.
* The unit gives 1.9 ps at ss, the largest step that still leaves 1 ps. XMT4
* keeps five units on, which puts the skews of both modes and every width
* code within about four steps of the middle code at tt, ss and ff.
XMT0   k0     t0     m      vss  sg13_lv_nmos w=0.6u  l=0.13u ng=4 $ one unit
XMC0   vss    k0     vss    vss  sg13_lv_nmos w=0.65u l=0.13u ng=4 ; gate load of one unit
XMT1   k1     t1     m      vss  sg13_lv_nmos w=1.2u  l=0.13u ng=8 ; two XMT0 units
XMC1   vss    k1     vss    vss  sg13_lv_nmos w=1.3u  l=0.13u ng=8 ; two XMC0 units
XMT2   k2     t2     m      vss  sg13_lv_nmos w=2.4u  l=0.13u ng=16 ; four XMT0 units
XMC2   vss    k2     vss    vss  sg13_lv_nmos w=2.6u  l=0.13u ng=16 ; four XMC0 units
XMT3   k3     t3     m      vss  sg13_lv_nmos w=4.8u  l=0.13u ng=32 ; eight XMT0 units
XMC3   vss    k3     vss    vss  sg13_lv_nmos w=5.2u  l=0.13u ng=32 ; eight XMC0 units
XMT4   k4     vdd    m      vss  sg13_lv_nmos w=3.0u  l=0.13u ng=20 ; five XMT0 units, always on
XMC4   vss    k4     vss    vss  sg13_lv_nmos w=3.25u l=0.13u ng=20 ; five XMC0 units

* ------------------------------------------------------------------------------
* Converter stand-in
* ------------------------------------------------------------------------------

* cml2cmos turns a sine into an edge, so its delay is mostly inverters on a
* slow input and grows faster at ss than a sharp-edged gate. The centre edge
* is therefore slowed by a silicide resistor and then squared by an inverter,
* which scales about 1.48 to ss and 0.68 to ff, close to the converter.
XMA1   mb     m      vdd    vdd  sg13_lv_pmos w=2u    l=0.13u      ; rises at the clear, not timed
XMA2   mb     m      vss    vss  sg13_lv_nmos w=4u    l=0.13u      $ falling edge drives XRA
XRA    mb     x2     vss    rsil   w=1u    l=35.5u                 $ 250 ohm

* The sensor trips earlier on the taller, wider pulses, so ref_late fell
* 2.8 ps a width code behind the centre at tt. These loads add it back.
XMW0   x2     w0     kw0    vss  sg13_lv_nmos w=2u    l=0.13u      ; lets XCW0 follow the x2 edge
XCW0   kw0    vss    cap_cmim w=1.0u l=1.0u                        $ 1.7 fF
XMW1   x2     w1     kw1    vss  sg13_lv_nmos w=4u    l=0.13u      ; twice XMW0 for twice the load
XCW1   kw1    vss    cap_cmim w=1.45u l=1.45u                      $ 3.4 fF, twice XCW0

* The divider path needs 11 ps (tt, ff) to 29 ps (ss) more delay in the high
* mode. XCM adds 17 ps at tt, 31 ps at ss and 9 ps at ff, which leaves both
* modes inside the trim range.
XMM    x2     mode_high km  vss  sg13_lv_nmos w=8u    l=0.13u      ; its resistance is part of the mode delay
XCM    km     vss    cap_cmim w=4.85u l=4.85u                      $ 36 fF

* both senses for the replica input
XMD3   ep     x2     vdd    vdd  sg13_lv_pmos w=2u    l=0.13u      ; squares the slow x2 fall
XMD4   ep     x2     vss    vss  sg13_lv_nmos w=1u    l=0.13u      ; ep falls at the clear, not timed
XMD1   r1     ep     vdd    vdd  sg13_lv_pmos w=2u    l=0.13u
XMD2   r1     ep     vss    vss  sg13_lv_nmos w=2u    l=0.13u      ; r1 falls one gate after ep

* ------------------------------------------------------------------------------
* Replica bias
* ------------------------------------------------------------------------------

* The replica has its own resistor-set reference, because ref_delay has no bias
* pin. The CML delays below are set by load resistance and capacitance, so the
* supply dependence of this current moves them only through the swing.
XRR    vdd    rib    vss    rhigh  w=0.5u  l=6.7u                  ; 18 k, 25 uA
XRRB   rib    nb     vss    rppd   w=1u    l=32u                   ; 8.4 k, 0.2 V as in tank_buffer
XMRD   nb     nb     vss    vss    sg13_lv_nmos  w=0.5u  l=0.26u   ; 25 uA diode
XCRB   rib    vss    cap_cmim  w=4u  l=4u                          ; holds rib through the replica edges

* ------------------------------------------------------------------------------
* Divider path replica
* ------------------------------------------------------------------------------

* Each CML stage is a half-current copy of its original with twice the load
* resistance and half the device widths, so it keeps the original's swing.
* Each copy is loaded by the next copy only. At half rather than a quarter of
* the current the copies are about 20 ps faster, a delay that moves little
* over corners, which makes room for the stand-in's steeper scaling. No
* tank_buffer copy is fitted, because ep and r1 drive the coupling pair.

* cml_div2 input stage copy
XRVT   vdd    rgb    vss    rhigh  w=0.5u  l=24u                   ; XRT
XRVB   rgb    vss    vss    rhigh  w=0.5u  l=88u                   ; XRB
XRXP   ep     rxg    cap_cmim  w=2.5u  l=2.5u                      ; XCP, 9 fF
XRXN   r1     rxh    cap_cmim  w=2.5u  l=2.5u                      ; XCN, one gate later than ep
XRXRP  rxg    rgb    vss    rhigh  w=0.5u  l=28u                   ; XRP, 76 k
XRXRN  rxh    rgb    vss    rhigh  w=0.5u  l=28u                   ; XRN
XRXT   rsi    nb     vss    vss    sg13_lv_nmos  w=8u    l=0.26u   ; XTI, 400 uA
XRXS   rsa    vdd    rsi    vss    sg13_lv_nmos  w=3u    l=0.13u   ; XSA
XRXA1  rxn    rxg    rsa    vss    sg13_lv_nmos  w=3u    l=0.13u   ; XA1
XRXA2  rxp    rxh    rsa    vss    sg13_lv_nmos  w=3u    l=0.13u   ; XA2
XRXC   vdd    rxt    vss    rppd   w=1u    l=0.9u                  ; XRC
XRXLP  rxt    rxp    vss    rppd   w=1u    l=6u                    ; XRLP, 1.6 k
XRXLN  rxt    rxn    vss    rppd   w=1u    l=6u                    ; XRLN
XRXKP  vss    rxp    vss    vss    sg13_lv_nmos  w=2u    l=0.13u   ; master clock gate, MC1
XRXKN  vss    rxn    vss    vss    sg13_lv_nmos  w=2u    l=0.13u   ; MC2

* Data of the latch copy is ref_clk at CML levels. It is high when the clock
* moves to the track side and low before the detector clears, so the latch
* flips once per reference period on exactly the edge that the original
* latch makes on its clock.
XRY1   yr     rn     vdd    vdd  sg13_lv_pmos w=1u    l=0.13u      ; data of the latch copy, not timed
XRY2   yr     rn     vss    vss  sg13_lv_nmos w=0.5u  l=0.13u
XRDT   rdt    nb     vss    vss    sg13_lv_nmos  w=1u    l=0.26u   ; 50 uA
XRD1   rdn    yr     rdt    vss    sg13_lv_nmos  w=1u    l=0.13u   ; full CMOS gate swing, small pair
XRD2   rdp    rn     rdt    vss    sg13_lv_nmos  w=1u    l=0.13u   ; XRD1
XRDLP  vdd    rdp    vss    rhigh  w=0.5u  l=4.4u                  ; 12 k, 0.6 V swing
XRDLN  vdd    rdn    vss    rhigh  w=0.5u  l=4.4u                  ; XRDLP

* cml_div2 slave latch copy
XRLT   rst    nb     vss    vss    sg13_lv_nmos  w=5u    l=0.26u   ; ST, 250 uA
XRLC1  rsc1   rxp    rst    vss    sg13_lv_nmos  w=4u    l=0.13u   ; SC1
XRLC2  rsc2   rxn    rst    vss    sg13_lv_nmos  w=4u    l=0.13u   ; SC2
XRLD1  rhn    rdp    rsc1   vss    sg13_lv_nmos  w=3u    l=0.13u   ; SD1
XRLD2  rhp    rdn    rsc1   vss    sg13_lv_nmos  w=3u    l=0.13u   ; SD2
XRLX1  rhn    rhp    rsc2   vss    sg13_lv_nmos  w=4.5u  l=0.13u   ; SX1
XRLX2  rhp    rhn    rsc2   vss    sg13_lv_nmos  w=4.5u  l=0.13u   ; SX2
XRLLP  vdd    rhp    vss    rppd   w=1u    l=9.2u                  ; SRP, 2.4 k
XRLLN  vdd    rhn    vss    rppd   w=1u    l=9.2u                  ; SRN

* to CMOS, a comparator with a mirror load in place of cml2cmos
XRH1   rd1    rhp    rct    vss  sg13_lv_nmos w=3u     l=0.13u     ; switches fully on the latch swing
XRH2   rz     rhn    rct    vss  sg13_lv_nmos w=3u     l=0.13u     ; XRH1
XRH3   rd1    rd1    vdd    vdd  sg13_lv_pmos w=4u    l=0.13u      ; mirror diode, unity with XRH4
XRH4   rz     rd1    vdd    vdd  sg13_lv_pmos w=4u    l=0.13u      ; XRH3
XRH5   rct    nb     vss    vss  sg13_lv_nmos w=6u    l=0.26u      ; 300 uA, fast against the gate load
XRH6   rzb    rz     vdd    vdd  sg13_lv_pmos w=2u    l=0.13u
XRH7   rzb    rz     vss    vss  sg13_lv_nmos w=4u    l=0.13u      ; strong pull-down, early trip on the slow rz rise

* tspc_div clock buffer copy
XRI3   rck    rzb   vss    vss  sg13_lv_nmos w=3u    l=0.13u      ; XNI2
XRI4   rck    rzb   vdd    vdd  sg13_lv_pmos w=6u    l=0.13u      ; XPI2
XRKN   vss    rck    vss    vss  sg13_lv_nmos w=9u    l=0.13u      ; clock gates of the counter cells
XRKP   vdd    rck    vdd    vdd  sg13_lv_pmos w=11u   l=0.13u      ; PMOS clock gates, as XRKN

* Retimer output stage copy. yr stands for yf, which is high at a rising
* div_clk edge, and lets q recharge once ref_clk is low.
XRF8   rq     yr     vdd    vdd  sg13_lv_pmos w=1u    l=0.13u      ; XPF8
XRF9   rq     rck    rdf    vss  sg13_lv_nmos w=1u    l=0.13u      ; XNF9 at twice the width, shortens the copy
XRF10  rdf    yr     vss    vss  sg13_lv_nmos w=1u    l=0.13u      ; XNF10, as XRF9
XMO1   ref_late rq   vdd    vdd  sg13_lv_pmos w=2u    l=0.13u      ; XPO
XMO2   ref_late rq   vss    vss  sg13_lv_nmos w=1u    l=0.13u      ; XNO

.ends ref_delay
