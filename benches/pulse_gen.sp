pulse_gen bench: gate pulse width, port 2 skew and reference buffer delay
* ==============================================================================
* pulse_gen.sp  Gate pulses per width and skew code, ref_buffer delay
* ==============================================================================

.include sg13g2_stdcell.spice
.option method=trap

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

vvdr  vdr  0  {vdd}
vvds  vds  0  {vdd}
vvdc  vdc  0  {vdd}

* ------------------------------------------------------------------------------
* Reference
* ------------------------------------------------------------------------------

* 250 MHz from 50 ohm with 100 ps (20 to 80 %) edges, first rise centred at 1 ns
vref  ref_src  0  pulse(0 {vdd} 0.917n 166p 166p 1.834n 4n)
rref  ref_src  ref_in  50

xrb   ref_in ref_clk clk_ctl vdr 0  ref_buffer

* ref_clk load: wire, ref_delay at its middle trim, and ref_late's bbpd pin
xwref ref_clk 0  cparasitic  c=15f
xrd   ref_clk w0 w1 0 0 0 vdc vdc ref_late vds 0  ref_delay
xwl   ref_late 0  cparasitic  c=13f
xwc   clk_ctl  0  cparasitic  c=10f

* ------------------------------------------------------------------------------
* Codes
* ------------------------------------------------------------------------------

* The code for reference edge k is set 2 ns after edge k - 1, in the low half
* of the reference. Edges 0 to 2 run at width 0 (edge 2 is measured), edges 3
* to 5 step the width through 1 to 3, edges 6 to 37 step the skew through -16 to 15 at
* width 1, edge 38 has port 2 enabled alone and edge 39 port 1 alone. Each
* source drives its pin through a kit inverter, so it carries the inverse.
.param tc = -1n
.param te = 50p

vw0  nw0  0  pwl(0 {vdd}  {tc+3*4n} {vdd} {tc+3*4n+te} 0  {tc+4*4n} 0 {tc+4*4n+te} {vdd}
+  {tc+5*4n} {vdd} {tc+5*4n+te} 0)
vw1  nw1  0  pwl(0 {vdd}  {tc+4*4n} {vdd} {tc+4*4n+te} 0  {tc+6*4n} 0 {tc+6*4n+te} {vdd})

vs0  ns0  0  pwl(0 {vdd}  {tc+7*4n} {vdd} {tc+7*4n+te} 0  {tc+8*4n} 0 {tc+8*4n+te} {vdd}
+  {tc+9*4n} {vdd} {tc+9*4n+te} 0  {tc+10*4n} 0 {tc+10*4n+te} {vdd}  {tc+11*4n} {vdd} {tc+11*4n+te} 0
+  {tc+12*4n} 0 {tc+12*4n+te} {vdd}  {tc+13*4n} {vdd} {tc+13*4n+te} 0  {tc+14*4n} 0 {tc+14*4n+te} {vdd}
+  {tc+15*4n} {vdd} {tc+15*4n+te} 0  {tc+16*4n} 0 {tc+16*4n+te} {vdd}  {tc+17*4n} {vdd} {tc+17*4n+te} 0
+  {tc+18*4n} 0 {tc+18*4n+te} {vdd}  {tc+19*4n} {vdd} {tc+19*4n+te} 0  {tc+20*4n} 0 {tc+20*4n+te} {vdd}
+  {tc+21*4n} {vdd} {tc+21*4n+te} 0  {tc+22*4n} 0 {tc+22*4n+te} {vdd}  {tc+23*4n} {vdd} {tc+23*4n+te} 0
+  {tc+24*4n} 0 {tc+24*4n+te} {vdd}  {tc+25*4n} {vdd} {tc+25*4n+te} 0  {tc+26*4n} 0 {tc+26*4n+te} {vdd}
+  {tc+27*4n} {vdd} {tc+27*4n+te} 0  {tc+28*4n} 0 {tc+28*4n+te} {vdd}  {tc+29*4n} {vdd} {tc+29*4n+te} 0
+  {tc+30*4n} 0 {tc+30*4n+te} {vdd}  {tc+31*4n} {vdd} {tc+31*4n+te} 0  {tc+32*4n} 0 {tc+32*4n+te} {vdd}
+  {tc+33*4n} {vdd} {tc+33*4n+te} 0  {tc+34*4n} 0 {tc+34*4n+te} {vdd}  {tc+35*4n} {vdd} {tc+35*4n+te} 0
+  {tc+36*4n} 0 {tc+36*4n+te} {vdd}  {tc+37*4n} {vdd} {tc+37*4n+te} 0  {tc+38*4n} 0 {tc+38*4n+te} {vdd})
vs1  ns1  0  pwl(0 {vdd}  {tc+8*4n} {vdd} {tc+8*4n+te} 0  {tc+10*4n} 0 {tc+10*4n+te} {vdd}
+  {tc+12*4n} {vdd} {tc+12*4n+te} 0  {tc+14*4n} 0 {tc+14*4n+te} {vdd}  {tc+16*4n} {vdd} {tc+16*4n+te} 0
+  {tc+18*4n} 0 {tc+18*4n+te} {vdd}  {tc+20*4n} {vdd} {tc+20*4n+te} 0  {tc+22*4n} 0 {tc+22*4n+te} {vdd}
+  {tc+24*4n} {vdd} {tc+24*4n+te} 0  {tc+26*4n} 0 {tc+26*4n+te} {vdd}  {tc+28*4n} {vdd} {tc+28*4n+te} 0
+  {tc+30*4n} 0 {tc+30*4n+te} {vdd}  {tc+32*4n} {vdd} {tc+32*4n+te} 0  {tc+34*4n} 0 {tc+34*4n+te} {vdd}
+  {tc+36*4n} {vdd} {tc+36*4n+te} 0  {tc+38*4n} 0 {tc+38*4n+te} {vdd})
vs2  ns2  0  pwl(0 {vdd}  {tc+10*4n} {vdd} {tc+10*4n+te} 0  {tc+14*4n} 0 {tc+14*4n+te} {vdd}
+  {tc+18*4n} {vdd} {tc+18*4n+te} 0  {tc+22*4n} 0 {tc+22*4n+te} {vdd}  {tc+26*4n} {vdd} {tc+26*4n+te} 0
+  {tc+30*4n} 0 {tc+30*4n+te} {vdd}  {tc+34*4n} {vdd} {tc+34*4n+te} 0  {tc+38*4n} 0 {tc+38*4n+te} {vdd})
vs3  ns3  0  pwl(0 {vdd}  {tc+14*4n} {vdd} {tc+14*4n+te} 0  {tc+22*4n} 0 {tc+22*4n+te} {vdd}
+  {tc+30*4n} {vdd} {tc+30*4n+te} 0  {tc+38*4n} 0 {tc+38*4n+te} {vdd})
vs4  ns4  0  pwl(0 {vdd}  {tc+6*4n} {vdd} {tc+6*4n+te} 0  {tc+22*4n} 0 {tc+22*4n+te} {vdd})

ve1  ne1  0  pwl(0 0  {tc+38*4n} 0 {tc+38*4n+te} {vdd}  {tc+39*4n} {vdd} {tc+39*4n+te} 0)
ve2  ne2  0  pwl(0 0  {tc+39*4n} 0 {tc+39*4n+te} {vdd})

xw0  w0  nw0  vdc 0  sg13g2_inv_1
xw1  w1  nw1  vdc 0  sg13g2_inv_1
xs0  s0  ns0  vdc 0  sg13g2_inv_1
xs1  s1  ns1  vdc 0  sg13g2_inv_1
xs2  s2  ns2  vdc 0  sg13g2_inv_1
xs3  s3  ns3  vdc 0  sg13g2_inv_1
xs4  s4  ns4  vdc 0  sg13g2_inv_1
xe1  en1  ne1  vdc 0  sg13g2_inv_1
xe2  en2  ne2  vdc 0  sg13g2_inv_1

* ------------------------------------------------------------------------------
* Pulse generator and switch loads
* ------------------------------------------------------------------------------

xpg  ref_clk en1 en2 w0 w1 s0 s1 s2 s3 s4 g1 g2 vds 0  pulse_gen

* Each port rests at the level of a ring port at its zero crossing.
vport  port  0  0.6
xsw1   port1p port1n g1 vds 0  inj_switch
xsw2   port2p port2n g2 vds 0  inj_switch
rp1p   port1p port  10
rp1n   port1n port  10
rp2p   port2p port  10
rp2n   port2n port  10
xwg1   g1 0  cparasitic  c=8f
xwg2   g2 0  cparasitic  c=8f

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.control
set num_threads=1
tran 1p 161n 0 5p
write pulse.raw v(ref_in) v(ref_clk) v(clk_ctl) v(g1) v(g2) i(vvdr) i(vvds)
.endc

.end
