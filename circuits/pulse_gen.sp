* ==============================================================================
* pulse_gen.sp  Injection pulses for ports 1 and 2
* ==============================================================================

.subckt pulse_gen ref_clk en1 en2 w0 w1 s0 s1 s2 s3 s4 g1 g2 vdd vss

* ------------------------------------------------------------------------------
* Static codes
* ------------------------------------------------------------------------------

* Port 2 loads its skew ramp with s + 16 units (s0 to s3 and the inverse of
* s4), port 1 with a fixed 16 units, so the port 2 pulse moves by s steps
* about zero. A poly resistor into the MIM units sets the step, so that it
* spreads mostly with the passives and less with the gate delays. The ramp
* rises on the timed edge, because a falling ramp pulls the bottom plates of
* switched-off units below ground and turns their switches on.
XNS    s4b   s4       vss  vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1
XPS    s4b   s4       vdd  vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1
XNI1   en1b  en1      vss  vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1
XPI1   en1b  en1      vdd  vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1
XNI2   en2b  en2      vss  vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1
XPI2   en2b  en2      vdd  vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1

* ------------------------------------------------------------------------------
* Port 1
* ------------------------------------------------------------------------------

* skew ramp
XNA1   ap1   ref_clk  vss  vss  sg13_lv_nmos  w=3u     l=0.13u  ng=2   ; fanout 4 into the ramp driver
XPA1   ap1   ref_clk  vdd  vdd  sg13_lv_pmos  w=6u     l=0.13u  ng=3   ; fanout 4 into the ramp driver
XNR1   ar1   ap1      vss  vss  sg13_lv_nmos  w=4u     l=0.13u  ng=2   ; resets the ramp within half a period
XPR1   ar1   ap1      vdd  vdd  sg13_lv_pmos  w=16u    l=0.13u  ng=8   ; small beside the 1.1 kohm ramp resistor
XRA1   ar1   ab1      vss  rppd               w=1u     l=4u            ; 1.1 kohm, sets the step with the unit
XCSB1  ab1   vss      cap_cmim  w=7.14u  l=7.14u                       ; 24 units, ramp slower than its drive
XCS01  ab1   ks01     cap_cmim  w=1.416u l=1.416u                      ; one unit, 3.2 fF
XMS01  ks01  vss      vss  vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1   ; 8 ps with its unit
XCS11  ab1   ks11     cap_cmim  w=2.024u l=2.024u                      ; two units, perimeter included
XMS11  ks11  vss      vss  vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1   ; scaled with its unit
XCS21  ab1   ks21     cap_cmim  w=2.884u l=2.884u                      ; four units, perimeter included
XMS21  ks21  vss      vss  vss  sg13_lv_nmos  w=2u     l=0.13u  ng=1   ; scaled with its unit
XCS31  ab1   ks31     cap_cmim  w=4.015u l=4.015u                      ; eight units less the off-state charge of the small units
XMS31  ks31  vss      vss  vss  sg13_lv_nmos  w=4u     l=0.13u  ng=2   ; scaled with its unit
XCS41  ab1   ks41     cap_cmim  w=5.694u l=5.694u                      ; sixteen units less the off-state charge of the small units
XMS41  ks41  vdd      vss  vss  sg13_lv_nmos  w=8u     l=0.13u  ng=4   ; scaled with its unit

* edge restore
XNB1   ac1   ab1      vss  vss  sg13_lv_nmos  w=2u     l=0.13u  ng=1   ; fanout 1, fast on the slow ramp
XPB1   ac1   ab1      vdd  vdd  sg13_lv_pmos  w=4u     l=0.13u  ng=2   ; trips near vdd/2
XNC1   ad1   ac1      vss  vss  sg13_lv_nmos  w=2u     l=0.13u  ng=1   ; fanout 3
XPC1   ad1   ac1      vdd  vdd  sg13_lv_pmos  w=4u     l=0.13u  ng=2   ; fanout 3
XND1   ae1   ad1      vss  vss  sg13_lv_nmos  w=6u     l=0.13u  ng=3   ; fanout 3
XPD1   ae1   ad1      vdd  vdd  sg13_lv_pmos  w=12u    l=0.13u  ng=6   ; fanout 3
XNT1   a1    ae1      vss  vss  sg13_lv_nmos  w=16u    l=0.13u  ng=8   ; sharp start edge into the NAND
XPT1   a1    ae1      vdd  vdd  sg13_lv_pmos  w=32u    l=0.13u  ng=16  ; sharp start edge into the NAND

* width
* The width is set by gate delays, so that the pulse widens where the driver
* is slow. A resistor ramp timed against a gate-delay copy can leave no
* window at all where slow devices meet fast passives.
XNE1   eb1   a1       vss  vss  sg13_lv_nmos  w=5.5u   l=0.13u  ng=3   ; sets the shortest width
XNN1   eb1   en1b     vss  vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1   ; holds the end low when off
XPE1   eb1   a1       q1   vdd  sg13_lv_pmos  w=4u     l=0.13u  ng=2   ; series pair, resets in half a period
XPN1   q1    en1b     vdd  vdd  sg13_lv_pmos  w=4u     l=0.13u  ng=2   ; series pair, resets in half a period
XCW01  eb1   kw01     cap_cmim  w=2.3u   l=2.3u                        ; one width step
XMW01  kw01  w0       vss  vss  sg13_lv_nmos  w=2u     l=0.13u  ng=1   ; switch RC under the edge
XCW11  eb1   kw11     cap_cmim  w=3.2u   l=3.2u                        ; two width steps
XMW11  kw11  w1       vss  vss  sg13_lv_nmos  w=4u     l=0.13u  ng=2   ; scaled with its step

* pulse and gate drive
XNF1   y1    a1       h1   vss  sg13_lv_nmos  w=32u    l=0.13u  ng=16  ; series pair, drives the 72 um driver
XNG1   h1    eb1      vss  vss  sg13_lv_nmos  w=32u    l=0.13u  ng=16  ; series pair, drives the 72 um driver
XPF1   y1    a1       vdd  vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=1   ; recovers between pulses
XPG1   y1    eb1      vdd  vdd  sg13_lv_pmos  w=32u    l=0.13u  ng=16  ; sharp end edge
XNL1   m1    y1       vss  vss  sg13_lv_nmos  w=24u    l=0.13u  ng=12  ; 20 ps edges into the MIM
XPL1   m1    y1       vdd  vdd  sg13_lv_pmos  w=48u    l=0.13u  ng=24  ; 20 ps edges into the MIM
XCG1   g1    m1       cap_cmim  w=13.4u  l=13.4u                       ; 0.7 vdd at the gate

* ------------------------------------------------------------------------------
* Port 2
* ------------------------------------------------------------------------------

* Same as port 1, with the skew switches on the code.

* skew ramp
XNA2   ap2   ref_clk  vss  vss  sg13_lv_nmos  w=3u     l=0.13u  ng=2   ; XNA1
XPA2   ap2   ref_clk  vdd  vdd  sg13_lv_pmos  w=6u     l=0.13u  ng=3   ; XPA1
XNR2   ar2   ap2      vss  vss  sg13_lv_nmos  w=4u     l=0.13u  ng=2   ; XNR1
XPR2   ar2   ap2      vdd  vdd  sg13_lv_pmos  w=16u    l=0.13u  ng=8   ; XPR1
XRA2   ar2   ab2      vss  rppd               w=1u     l=4u            ; XRA1
XCSB2  ab2   vss      cap_cmim  w=7.14u  l=7.14u                       ; XCSB1
XCS02  ab2   ks02     cap_cmim  w=1.416u l=1.416u                      ; XCS01
XMS02  ks02  s0       vss  vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1   ; XMS01
XCS12  ab2   ks12     cap_cmim  w=2.024u l=2.024u                      ; XCS11
XMS12  ks12  s1       vss  vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1   ; XMS11
XCS22  ab2   ks22     cap_cmim  w=2.884u l=2.884u                      ; XCS21
XMS22  ks22  s2       vss  vss  sg13_lv_nmos  w=2u     l=0.13u  ng=1   ; XMS21
XCS32  ab2   ks32     cap_cmim  w=4.015u l=4.015u                      ; XCS31
XMS32  ks32  s3       vss  vss  sg13_lv_nmos  w=4u     l=0.13u  ng=2   ; XMS31
XCS42  ab2   ks42     cap_cmim  w=5.694u l=5.694u                      ; XCS41
XMS42  ks42  s4b      vss  vss  sg13_lv_nmos  w=8u     l=0.13u  ng=4   ; XMS41

* edge restore
XNB2   ac2   ab2      vss  vss  sg13_lv_nmos  w=2u     l=0.13u  ng=1   ; XNB1
XPB2   ac2   ab2      vdd  vdd  sg13_lv_pmos  w=4u     l=0.13u  ng=2   ; XPB1
XNC2   ad2   ac2      vss  vss  sg13_lv_nmos  w=2u     l=0.13u  ng=1   ; XNC1
XPC2   ad2   ac2      vdd  vdd  sg13_lv_pmos  w=4u     l=0.13u  ng=2   ; XPC1
XND2   ae2   ad2      vss  vss  sg13_lv_nmos  w=6u     l=0.13u  ng=3   ; XND1
XPD2   ae2   ad2      vdd  vdd  sg13_lv_pmos  w=12u    l=0.13u  ng=6   ; XPD1
XNT2   a2    ae2      vss  vss  sg13_lv_nmos  w=16u    l=0.13u  ng=8   ; XNT1
XPT2   a2    ae2      vdd  vdd  sg13_lv_pmos  w=32u    l=0.13u  ng=16  ; XPT1

* width
XNE2   eb2   a2       vss  vss  sg13_lv_nmos  w=5.5u   l=0.13u  ng=3   ; XNE1
XNN2   eb2   en2b     vss  vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1   ; XNN1
XPE2   eb2   a2       q2   vdd  sg13_lv_pmos  w=4u     l=0.13u  ng=2   ; XPE1
XPN2   q2    en2b     vdd  vdd  sg13_lv_pmos  w=4u     l=0.13u  ng=2   ; XPN1
XCW02  eb2   kw02     cap_cmim  w=2.3u   l=2.3u                        ; XCW01
XMW02  kw02  w0       vss  vss  sg13_lv_nmos  w=2u     l=0.13u  ng=1   ; XMW01
XCW12  eb2   kw12     cap_cmim  w=3.2u   l=3.2u                        ; XCW11
XMW12  kw12  w1       vss  vss  sg13_lv_nmos  w=4u     l=0.13u  ng=2   ; XMW11

* pulse and gate drive
XNF2   y2    a2       h2   vss  sg13_lv_nmos  w=32u    l=0.13u  ng=16  ; XNF1
XNG2   h2    eb2      vss  vss  sg13_lv_nmos  w=32u    l=0.13u  ng=16  ; XNG1
XPF2   y2    a2       vdd  vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=1   ; XPF1
XPG2   y2    eb2      vdd  vdd  sg13_lv_pmos  w=32u    l=0.13u  ng=16  ; XPG1
XNL2   m2    y2       vss  vss  sg13_lv_nmos  w=24u    l=0.13u  ng=12  ; XNL1
XPL2   m2    y2       vdd  vdd  sg13_lv_pmos  w=48u    l=0.13u  ng=24  ; XPL1
XCG2   g2    m2       cap_cmim  w=13.4u  l=13.4u                       ; XCG1

.ends pulse_gen
