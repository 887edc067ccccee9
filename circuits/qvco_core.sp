* ==============================================================================
* qvco_core.sp  LC-ring QVCO active core and ring capacitors
* ==============================================================================

.subckt qvco_core p1p p1n p2p p2n p3p p3n p4p p4n tap1 tap2 tap3 tap4
+ mode_high osc_en ib vdd vss

* ------------------------------------------------------------------------------
* Bias and enable
* ------------------------------------------------------------------------------

XMB0   ib     ib      vss   vss  sg13_lv_nmos  w=4u   l=0.5u   ng=2   ; 50 uA reference diode
XMB1   nb     ib      vss   vss  sg13_lv_nmos  w=8u   l=0.5u   ng=4   ; 100 uA to the PMOS diode
XMB2   vbp    osc_en  nb    vss  sg13_lv_nmos  w=4u   l=0.13u  ng=2   ; enable switch
XMB3   vbp    vbp     vdd   vdd  sg13_lv_pmos  w=6u   l=0.26u  ng=2   ; tap mirror diode
XMB4   vbp    osc_en  vdd   vdd  sg13_lv_pmos  w=1u   l=0.13u  ng=1   ; holds the taps off when disabled

* ------------------------------------------------------------------------------
* Tap current sources
* ------------------------------------------------------------------------------

XMT1   tap1   vbp     vdd   vdd  sg13_lv_pmos  w=112u l=0.26u  ng=16  ; 1.7 mA, 2x min L for flicker
XMT2   tap2   vbp     vdd   vdd  sg13_lv_pmos  w=112u l=0.26u  ng=16  ; 1.7 mA, 2x min L for flicker
XMT3   tap3   vbp     vdd   vdd  sg13_lv_pmos  w=112u l=0.26u  ng=16  ; 1.7 mA, 2x min L for flicker
XMT4   tap4   vbp     vdd   vdd  sg13_lv_pmos  w=112u l=0.26u  ng=16  ; 1.7 mA, 2x min L for flicker

* ------------------------------------------------------------------------------
* Cross-coupled pairs
* ------------------------------------------------------------------------------

XMX1P  p1p    p1n     vss   vss  sg13_lv_nmos  w=24u  l=0.13u  ng=8   ; cross pair, min L for speed
XMX1N  p1n    p1p     vss   vss  sg13_lv_nmos  w=24u  l=0.13u  ng=8   ; cross pair, min L for speed
XMX2P  p2p    p2n     vss   vss  sg13_lv_nmos  w=24u  l=0.13u  ng=8   ; cross pair, min L for speed
XMX2N  p2n    p2p     vss   vss  sg13_lv_nmos  w=24u  l=0.13u  ng=8   ; cross pair, min L for speed
XMX3P  p3p    p3n     vss   vss  sg13_lv_nmos  w=24u  l=0.13u  ng=8   ; cross pair, min L for speed
XMX3N  p3n    p3p     vss   vss  sg13_lv_nmos  w=24u  l=0.13u  ng=8   ; cross pair, min L for speed
XMX4P  p4p    p4n     vss   vss  sg13_lv_nmos  w=24u  l=0.13u  ng=8   ; cross pair, min L for speed
XMX4N  p4n    p4p     vss   vss  sg13_lv_nmos  w=24u  l=0.13u  ng=8   ; cross pair, min L for speed

* ------------------------------------------------------------------------------
* Mode cells
* ------------------------------------------------------------------------------

* Each pair senses one coil and drives the other coil of the same transformer.
* Straight drains give gain at the high resonance, where the two coils of a
* transformer run near antiphase, and loss at the low one. Crossed drains do
* the reverse. The sources of each polarity meet at one switch per transformer.
* The cells also couple the coils, so their width trades how fast the
* unwanted mode dies against the T1/T2 mismatch sensitivity and the ring's
* hold on quadrature at ff. With every cell at 5/8 of the cross-pair width the
* ring fell into a standing wave at ff and coarse code 0 (ports 1 and 4 at a
* fifth of the swing of ports 2 and 3), and 1 % of T1/T2 mismatch gave 5.8
* degrees in the low mode against 4.0 at half the width.

* The high mode is the stronger one, and at ss it keeps net gain at coarse
* code 0 with the low cells on. After a switch it holds on at reduced swing
* until the low mode has grown through it. Low cells alone at 7/12 of the
* cross-pair width sped that up at ss but left the low mode in the same
* standing wave at ff (ports 2 and 3 at a third of the swing of ports 1 and
* 4). The mode switches are wide instead, because a drop across them takes
* current from the cells. At 32 um the sources sat 30 mV up at ss, and the
* low mode grew by only 1.4 dB/ns.

* T1 high
XMH12P p2p    p1p     sh1   vss  sg13_lv_nmos  w=12u  l=0.13u  ng=4   ; half the cross pair, see above
XMH12N p2n    p1n     sh1   vss  sg13_lv_nmos  w=12u  l=0.13u  ng=4   ; half the cross pair, see above
XMH21P p1p    p2p     sh1   vss  sg13_lv_nmos  w=12u  l=0.13u  ng=4   ; half the cross pair, see above
XMH21N p1n    p2n     sh1   vss  sg13_lv_nmos  w=12u  l=0.13u  ng=4   ; half the cross pair, see above
XMSH1  sh1    mode_high  vss  vss  sg13_lv_nmos  w=96u  l=0.13u  ng=24  ; 11 mV at ss, see above

* T1 low
XML12P p2n    p1p     sl1   vss  sg13_lv_nmos  w=12u  l=0.13u  ng=4   ; half the cross pair, see above
XML12N p2p    p1n     sl1   vss  sg13_lv_nmos  w=12u  l=0.13u  ng=4   ; half the cross pair, see above
XML21P p1n    p2p     sl1   vss  sg13_lv_nmos  w=12u  l=0.13u  ng=4   ; half the cross pair, see above
XML21N p1p    p2n     sl1   vss  sg13_lv_nmos  w=12u  l=0.13u  ng=4   ; half the cross pair, see above
XMSL1  sl1    mode_low   vss  vss  sg13_lv_nmos  w=96u  l=0.13u  ng=24  ; 11 mV at ss, see above

* T2 high
XMH34P p4p    p3p     sh2   vss  sg13_lv_nmos  w=12u  l=0.13u  ng=4   ; half the cross pair, see above
XMH34N p4n    p3n     sh2   vss  sg13_lv_nmos  w=12u  l=0.13u  ng=4   ; half the cross pair, see above
XMH43P p3p    p4p     sh2   vss  sg13_lv_nmos  w=12u  l=0.13u  ng=4   ; half the cross pair, see above
XMH43N p3n    p4n     sh2   vss  sg13_lv_nmos  w=12u  l=0.13u  ng=4   ; half the cross pair, see above
XMSH2  sh2    mode_high  vss  vss  sg13_lv_nmos  w=96u  l=0.13u  ng=24  ; 11 mV at ss, see above

* T2 low
XML34P p4n    p3p     sl2   vss  sg13_lv_nmos  w=12u  l=0.13u  ng=4   ; half the cross pair, see above
XML34N p4p    p3n     sl2   vss  sg13_lv_nmos  w=12u  l=0.13u  ng=4   ; half the cross pair, see above
XML43P p3n    p4p     sl2   vss  sg13_lv_nmos  w=12u  l=0.13u  ng=4   ; half the cross pair, see above
XML43N p3p    p4n     sl2   vss  sg13_lv_nmos  w=12u  l=0.13u  ng=4   ; half the cross pair, see above
XMSL2  sl2    mode_low   vss  vss  sg13_lv_nmos  w=96u  l=0.13u  ng=24  ; 11 mV at ss, see above

* Mode inverter
XMIN   mode_low  mode_high  vss  vss  sg13_lv_nmos  w=1u  l=0.13u  ng=1   ; static
XMIP   mode_low  mode_high  vdd  vdd  sg13_lv_pmos  w=2u  l=0.13u  ng=1   ; static

* ------------------------------------------------------------------------------
* Ring coupling capacitors
* ------------------------------------------------------------------------------

* Cc is a third of the port capacitance. The larger Cc is against the coil
* coupling, the more firmly the ring holds T1 and T2 in quadrature when they
* differ. Port 4 meets port 1 with the pair crossed.
XCC23P p2p    p3p     cap_cmim  w=14.68u l=14.68u  ; Cc, 0.33 of the port capacitance
XCC23N p2n    p3n     cap_cmim  w=14.68u l=14.68u  ; Cc, 0.33 of the port capacitance
XCC41P p4p    p1n     cap_cmim  w=14.68u l=14.68u  ; Cc, 0.33 of the port capacitance
XCC41N p4n    p1p     cap_cmim  w=14.68u l=14.68u  ; Cc, 0.33 of the port capacitance

* ------------------------------------------------------------------------------
* Fixed tank capacitors
* ------------------------------------------------------------------------------

XCT1   p1p    p1n     cap_cmim  w=7.90u  l=7.90u   ; centres both bands over the corners
XCT2   p2p    p2n     cap_cmim  w=7.90u  l=7.90u   ; centres both bands over the corners
XCT3   p3p    p3n     cap_cmim  w=7.90u  l=7.90u   ; centres both bands over the corners
XCT4   p4p    p4n     cap_cmim  w=7.90u  l=7.90u   ; centres both bands over the corners

.ends qvco_core
