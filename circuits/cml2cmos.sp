* ==============================================================================
* cml2cmos.sp  CML to CMOS converter with polarity select
* ==============================================================================

.subckt cml2cmos inp inn swap out vdd vss

* ------------------------------------------------------------------------------
* Polarity select
* ------------------------------------------------------------------------------

XNS    swapb  swap   vss    vss    sg13_lv_nmos  w=0.5u  l=0.13u      ; static
XPS    swapb  swap   vdd    vdd    sg13_lv_pmos  w=1u    l=0.13u      ; static

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

XRB    vdd    nbias  vss    rhigh  w=0.5u  l=10.5u                    ; 28 k, about 23 uA
XMD    nbias  nbias  vss    vss    sg13_lv_nmos  w=0.5u l=0.26u       ; reference diode, 20:1 to the tail
XRT    vdd    gbias  vss    rhigh  w=0.5u  l=6u                       ; 16 k, 12 uA
XRU    gbias  vss    vss    rhigh  w=0.5u  l=30u                      ; 81 k, gbias at 0.83 vdd
XCB    gbias  vss    cap_cmim  w=6u  l=6u                             ; 55 fF, holds gbias

* ------------------------------------------------------------------------------
* Input stage
* ------------------------------------------------------------------------------

* A differential pair takes both buffer outputs, so the common-mode step that
* each injection pulse leaves on the port meets the tail and not the inverters.
* The inputs are AC coupled and biased at 0.83 vdd to keep the tail out of
* triode at ss. Two pairs share the loads and only the selected one gets tail
* current, so the buffer sees the same gates in either setting.
XCP    inp    xp     cap_cmim  w=6.5u  l=6.5u                         ; 63 fF
XCN    inn    xn     cap_cmim  w=6.5u  l=6.5u                         ; copy of XCP
XRP    xp     gbias  vss    rhigh  w=0.5u  l=10u                      ; 27 k, corner near 90 MHz
XRN    xn     gbias  vss    rhigh  w=0.5u  l=10u                      ; copy of XRP

* The path from an input to out inverts six times, so the inp side is live
* for swap = 0 and out follows inp.
XMA1   y      xp     sa     vss    sg13_lv_nmos  w=4u   l=0.13u  ng=2 ; swap = 0 pair, switches fully at 0.2 V
XMA2   yb     xn     sa     vss    sg13_lv_nmos  w=4u   l=0.13u  ng=2 ; copy of XMA1
XMB1   y      xn     sb     vss    sg13_lv_nmos  w=4u   l=0.13u  ng=2 ; swap = 1 pair, copy of XMA1
XMB2   yb     xp     sb     vss    sg13_lv_nmos  w=4u   l=0.13u  ng=2 ; copy of XMA1
XTA    sa     ga     vss    vss    sg13_lv_nmos  w=10u  l=0.26u  ng=2 ; 0.47 mA tail
XTB    sb     gb     vss    vss    sg13_lv_nmos  w=10u  l=0.26u  ng=2 ; copy of XTA

XGA    nbias  swapb  ga     vss    sg13_lv_nmos  w=1u   l=0.13u       ; static
XGAO   ga     swap   vss    vss    sg13_lv_nmos  w=1u   l=0.13u       ; static
XGB    nbias  swap   gb     vss    sg13_lv_nmos  w=1u   l=0.13u       ; copy of XGA
XGBO   gb     swapb  vss    vss    sg13_lv_nmos  w=1u   l=0.13u       ; copy of XGAO
XCGA   ga     vss    cap_cmim  w=5u  l=5u                             ; 39 fF, holds the tail gate
XCGB   gb     vss    cap_cmim  w=5u  l=5u                             ; copy of XCGA

* The loaded side swings about 0.38 V at 6 GHz. The idle side yb carries no
* load and is left unused.
XRLP   vdd    y      vss    rppd   w=1u  l=6.5u                       ; 1.7 k
XRLN   vdd    yb     vss    rppd   w=1u  l=6.5u                       ; copy of XRLP

* ------------------------------------------------------------------------------
* Gain stages
* ------------------------------------------------------------------------------

* An inverter here has a gain near 1 at 6 GHz and far more at low frequency.
* Every stage is therefore AC coupled with a 4.7 k feedback resistor, which
* cuts its low-frequency gain and lets its bias settle within a few cycles.
* With 22 k and a DC coupled stage the chain amplified the slow step that each
* injection pulse leaves on the port far more than the clock, and the output
* stuck for up to 1 ns.
XC0    y      a0     cap_cmim  w=7u  l=7u                             ; 74 fF
XRF0   a0     b0     vss    rhigh  w=0.5u  l=1.7u                     ; 4.7 k
XN0    b0     a0     vss    vss    sg13_lv_nmos  w=3u   l=0.13u       ; smallest that keeps 0.9 vdd at tt
XP0    b0     a0     vdd    vdd    sg13_lv_pmos  w=6u   l=0.13u       ; twice XN0, threshold near vdd/2

XC1    b0     a1     cap_cmim  w=8u  l=8u                             ; 96 fF, larger next gate
XRF1   a1     b1     vss    rhigh  w=0.5u  l=1.7u                     ; copy of XRF0
XN1    b1     a1     vss    vss    sg13_lv_nmos  w=4u   l=0.13u       ; tapers 1.5 toward XN2
XP1    b1     a1     vdd    vdd    sg13_lv_pmos  w=8u   l=0.13u       ; twice XN1

XC2    b1     a2     cap_cmim  w=8u  l=8u                             ; 96 fF, copy of XC1
XRF2   a2     c      vss    rhigh  w=0.5u  l=1.7u                     ; copy of XRF0
XN2    c      a2     vss    vss    sg13_lv_nmos  w=6u   l=0.13u  ng=2 ; drives the 380 fF coupling
XP2    c      a2     vdd    vdd    sg13_lv_pmos  w=12u  l=0.13u  ng=2 ; twice XN2

XC3    c      a3     cap_cmim  w=16u  l=16u                           ; 380 fF
XRF3   a3     d      vss    rhigh  w=0.5u  l=1.7u                     ; copy of XRF0
XN3    d      a3     vss    vss    sg13_lv_nmos  w=6u   l=0.13u  ng=2 ; drives the output gates through XC4
XP3    d      a3     vdd    vdd    sg13_lv_pmos  w=12u  l=0.13u  ng=2 ; twice XN3

* ------------------------------------------------------------------------------
* Output driver
* ------------------------------------------------------------------------------

* AC coupled and biased at its own threshold like the stages ahead of it. DC
* coupled, the driver's threshold sat a few mV away from the mean that XRF3
* sets on d, and with d swinging only about 0.65 V that offset moved the output
* edge by about 1 ps sigma under mismatch. XRF4 is 27 k, because 4.7 k across
* the driver loaded a4 and cost about 0.02 of vdd in output swing.
XC4    d      a4     cap_cmim  w=16u  l=16u                           ; 380 fF, 0.9 of d at the driver gates
XRF4   a4     out    vss    rhigh  w=1u  l=20u                        ; 27 k, area for 1 % matching
XN4    out    a4     vss    vss    sg13_lv_nmos  w=10u  l=0.13u  ng=4 ; 50 fF at 6 GHz
XP4    out    a4     vdd    vdd    sg13_lv_pmos  w=20u  l=0.13u  ng=4 ; twice XN4

.ends cml2cmos
