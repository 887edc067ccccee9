* ==============================================================================
* pulse_gen.sp  Injection pulses for ports 1 and 2
* ==============================================================================

.subckt pulse_gen ref_clk inj_en w0 w1 s0 s1 s2 g1 g2 vdd vss

* ------------------------------------------------------------------------------
* Static codes
* ------------------------------------------------------------------------------

* Port 2 loads its skew node with s + 4 units (s0, s1 and the inverse of s2),
* port 1 with a fixed 3.5 units. The code therefore moves the port 2 pulse by
* s + 1/2 steps, which centres the range of the two's complement code on zero.
XNS    s2b   s2       vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1   ; static
XPS    s2b   s2       vdd  vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1
XNI    en_b  inj_en   vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1   ; static
XPI    en_b  inj_en   vdd  vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1

* ------------------------------------------------------------------------------
* Port 1
* ------------------------------------------------------------------------------

* skew
XNA1   ab1   ref_clk  vss  vss  sg13_lv_nmos  w=8u    l=0.13u  ng=4   ; sets the skew step
XPA1   ab1   ref_clk  vdd  vdd  sg13_lv_pmos  w=16u   l=0.13u  ng=8
XCSH1  ab1   ksh1     cap_cmim  w=2.95u  l=2.95u                      ; half unit
XMSH1  ksh1  vdd      vss  vss  sg13_lv_nmos  w=2u    l=0.13u  ng=1   ; switch RC under the edge
XCS01  ab1   ks01     cap_cmim  w=4.2u   l=4.2u                       ; one unit
XMS01  ks01  vdd      vss  vss  sg13_lv_nmos  w=4u    l=0.13u  ng=2
XCS11  ab1   ks11     cap_cmim  w=6u     l=6u                         ; two units
XMS11  ks11  vdd      vss  vss  sg13_lv_nmos  w=8u    l=0.13u  ng=4
XCS21  ab1   ks21     cap_cmim  w=8.45u  l=8.45u                      ; four units
XMS21  ks21  vss      vss  vss  sg13_lv_nmos  w=16u   l=0.13u  ng=8
XNB1   a1    ab1      vss  vss  sg13_lv_nmos  w=12u   l=0.13u  ng=6   ; sharp start edge
XPB1   a1    ab1      vdd  vdd  sg13_lv_pmos  w=24u   l=0.13u  ng=12

* width
XNE1   eb1   a1       vss  vss  sg13_lv_nmos  w=5.5u  l=0.13u  ng=3   ; sets the shortest width
XNN1   eb1   en_b     vss  vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1   ; static
XPE1   eb1   a1       q1   vdd  sg13_lv_pmos  w=4u    l=0.13u  ng=2   ; resets within half a period
XPN1   q1    en_b     vdd  vdd  sg13_lv_pmos  w=4u    l=0.13u  ng=2
XCW01  eb1   kw01     cap_cmim  w=3.3u   l=3.3u                       ; one width step
XMW01  kw01  w0       vss  vss  sg13_lv_nmos  w=4u    l=0.13u  ng=2
XCW11  eb1   kw11     cap_cmim  w=4.7u   l=4.7u                       ; two width steps
XMW11  kw11  w1       vss  vss  sg13_lv_nmos  w=8u    l=0.13u  ng=4

* pulse and gate drive
XNF1   y1    a1       h1   vss  sg13_lv_nmos  w=32u   l=0.13u  ng=16  ; drives the 72 um driver
XNG1   h1    eb1      vss  vss  sg13_lv_nmos  w=32u   l=0.13u  ng=16
XPF1   y1    a1       vdd  vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1   ; recovers between pulses
XPG1   y1    eb1      vdd  vdd  sg13_lv_pmos  w=32u   l=0.13u  ng=16  ; sharp end edge
XNL1   m1    y1       vss  vss  sg13_lv_nmos  w=24u   l=0.13u  ng=12  ; 20 ps edges into the MIM
XPL1   m1    y1       vdd  vdd  sg13_lv_pmos  w=48u   l=0.13u  ng=24
XCG1   g1    m1       cap_cmim  w=13.4u  l=13.4u                      ; 0.7 vdd at the gate

* ------------------------------------------------------------------------------
* Port 2
* ------------------------------------------------------------------------------

* Same as port 1, with the skew switches on the code.
* skew
XNA2   ab2   ref_clk  vss  vss  sg13_lv_nmos  w=8u    l=0.13u  ng=4
XPA2   ab2   ref_clk  vdd  vdd  sg13_lv_pmos  w=16u   l=0.13u  ng=8
XCSH2  ab2   ksh2     cap_cmim  w=2.95u  l=2.95u
XMSH2  ksh2  vss      vss  vss  sg13_lv_nmos  w=2u    l=0.13u  ng=1
XCS02  ab2   ks02     cap_cmim  w=4.2u   l=4.2u
XMS02  ks02  s0       vss  vss  sg13_lv_nmos  w=4u    l=0.13u  ng=2
XCS12  ab2   ks12     cap_cmim  w=6u     l=6u
XMS12  ks12  s1       vss  vss  sg13_lv_nmos  w=8u    l=0.13u  ng=4
XCS22  ab2   ks22     cap_cmim  w=8.45u  l=8.45u
XMS22  ks22  s2b      vss  vss  sg13_lv_nmos  w=16u   l=0.13u  ng=8
XNB2   a2    ab2      vss  vss  sg13_lv_nmos  w=12u   l=0.13u  ng=6
XPB2   a2    ab2      vdd  vdd  sg13_lv_pmos  w=24u   l=0.13u  ng=12

* width
XNE2   eb2   a2       vss  vss  sg13_lv_nmos  w=5.5u  l=0.13u  ng=3
XNN2   eb2   en_b     vss  vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1
XPE2   eb2   a2       q2   vdd  sg13_lv_pmos  w=4u    l=0.13u  ng=2
XPN2   q2    en_b     vdd  vdd  sg13_lv_pmos  w=4u    l=0.13u  ng=2
XCW02  eb2   kw02     cap_cmim  w=3.3u   l=3.3u
XMW02  kw02  w0       vss  vss  sg13_lv_nmos  w=4u    l=0.13u  ng=2
XCW12  eb2   kw12     cap_cmim  w=4.7u   l=4.7u
XMW12  kw12  w1       vss  vss  sg13_lv_nmos  w=8u    l=0.13u  ng=4

* pulse and gate drive
XNF2   y2    a2       h2   vss  sg13_lv_nmos  w=32u   l=0.13u  ng=16
XNG2   h2    eb2      vss  vss  sg13_lv_nmos  w=32u   l=0.13u  ng=16
XPF2   y2    a2       vdd  vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1
XPG2   y2    eb2      vdd  vdd  sg13_lv_pmos  w=32u   l=0.13u  ng=16
XNL2   m2    y2       vss  vss  sg13_lv_nmos  w=24u   l=0.13u  ng=12
XPL2   m2    y2       vdd  vdd  sg13_lv_pmos  w=48u   l=0.13u  ng=24
XCG2   g2    m2       cap_cmim  w=13.4u  l=13.4u

.ends pulse_gen
