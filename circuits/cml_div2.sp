* ==============================================================================
* cml_div2.sp  CML divide-by-2 with input polarity select
* ==============================================================================

.subckt cml_div2 inp inn flip outp outn ib vdd vss

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

XMB    ib     ib     vss    vss  sg13_lv_nmos  w=8u    l=0.5u  ng=2    ; 50 uA diode, 6.25 uA/um
XRT    vdd    gbias  vss    rhigh  w=0.5u  l=6u                        ; input bias 0.79 vdd, 16 uA
XRB    gbias  vss    vss    rhigh  w=0.5u  l=22u                       ; lower leg, 22 of 28 um

* flip select
XNF    flipb  flip   vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1   ; static
XPF    flipb  flip   vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1

* ------------------------------------------------------------------------------
* Input stage
* ------------------------------------------------------------------------------

* The input is AC coupled and re-biased to 0.79 vdd, so the tank buffer common
* mode does not matter and the pair tail stays above 0.12 V at ss. The gate
* peak stays under 1.45 V at ff with 0.5 V peak at the input.
XCP    inp    gp     cap_cmim  w=5u  l=5u                              ; 37 fF, 0.7 of the swing reaches the gate
XCN    inn    gn     cap_cmim  w=5u  l=5u                              ; CP
XRP    gp     gbias  vss    rhigh  w=0.5u  l=7u                        ; 19 k, corner below 200 MHz
XRN    gn     gbias  vss    rhigh  w=0.5u  l=7u                        ; RP

* Two pairs with crossed inputs share one tail through a switch each, so
* either polarity passes the same devices. Each input sees one gate of the
* live pair and one of the idle pair in both settings.
XTI    si     ib     vss    vss  sg13_lv_nmos  w=128u  l=0.5u  ng=32   ; 800 uA tail, gain at 7 GHz
XSA    sa     flipb  si     vss  sg13_lv_nmos  w=6u    l=0.13u  ng=2   ; wide for a small drop
XSB    sb     flip   si     vss  sg13_lv_nmos  w=6u    l=0.13u  ng=2   ; SA
XA1    xn     gp     sa     vss  sg13_lv_nmos  w=6u    l=0.13u  ng=2   ; flip = 0 pair
XA2    xp     gn     sa     vss  sg13_lv_nmos  w=6u    l=0.13u  ng=2   ; A1
XB1    xn     gn     sb     vss  sg13_lv_nmos  w=6u    l=0.13u  ng=2   ; flip = 1 pair
XB2    xp     gp     sb     vss  sg13_lv_nmos  w=6u    l=0.13u  ng=2   ; B1

* loads, top dropped 0.1 V to centre the latch clock
XRC    vdd    xtop   vss    rppd   w=2u  l=0.9u                        ; about 0.1 V
XRLP   xtop   xp     vss    rppd   w=1u  l=3u                          ; 0.8 k, pole above 7 GHz with the clock gates
XRLN   xtop   xn     vss    rppd   w=1u  l=3u                          ; RLP

* ------------------------------------------------------------------------------
* Master latch, tracks while xp is high
* ------------------------------------------------------------------------------

XMT    mt     ib     vss    vss  sg13_lv_nmos  w=80u   l=0.5u  ng=20   ; 500 uA tail
XMC1   mc1    xp     mt     vss  sg13_lv_nmos  w=8u    l=0.13u  ng=4   ; clock pair, 62 uA/um
XMC2   mc2    xn     mt     vss  sg13_lv_nmos  w=8u    l=0.13u  ng=4   ; MC1
XMD1   mn     outn   mc1    vss  sg13_lv_nmos  w=6u    l=0.13u  ng=2   ; track pair
XMD2   mp     outp   mc1    vss  sg13_lv_nmos  w=6u    l=0.13u  ng=2   ; MD1
XMX1   mn     mp     mc2    vss  sg13_lv_nmos  w=9u    l=0.13u  ng=3   ; hold pair, keeps its state at 125 C and 3.5 GHz
XMX2   mp     mn     mc2    vss  sg13_lv_nmos  w=9u    l=0.13u  ng=3   ; MX1
XMRP   vdd    mp     vss    rppd   w=1u  l=4.6u                        ; 1.2 k, 0.6 V swing
XMRN   vdd    mn     vss    rppd   w=1u  l=4.6u                        ; MRP

* ------------------------------------------------------------------------------
* Slave latch, tracks while xn is high
* ------------------------------------------------------------------------------

XST    st     ib     vss    vss  sg13_lv_nmos  w=80u   l=0.5u  ng=20   ; MT
XSC1   sc1    xn     st     vss  sg13_lv_nmos  w=8u    l=0.13u  ng=4   ; MC1
XSC2   sc2    xp     st     vss  sg13_lv_nmos  w=8u    l=0.13u  ng=4   ; MC2
XSD1   outn   mp     sc1    vss  sg13_lv_nmos  w=6u    l=0.13u  ng=2   ; MD1
XSD2   outp   mn     sc1    vss  sg13_lv_nmos  w=6u    l=0.13u  ng=2   ; MD2
XSX1   outn   outp   sc2    vss  sg13_lv_nmos  w=9u    l=0.13u  ng=3   ; MX1
XSX2   outp   outn   sc2    vss  sg13_lv_nmos  w=9u    l=0.13u  ng=3   ; MX2
XSRP   vdd    outp   vss    rppd   w=1u  l=4.6u                        ; MRP

* The outn load is 2 % longer on purpose. A noiseless simulation started at the
* balanced operating point otherwise needs many input cycles to pick a state.
XSRN   vdd    outn   vss    rppd   w=1u  l=4.7u                        ; MRN, 2 % longer

.ends cml_div2
