* ==============================================================================
* qvco.sp  Transformer LC-ring QVCO with banks and injection switches
* ==============================================================================

.subckt qvco p1p p1n p2p p2n p3p p3n p4p p4n g1 g2
+ c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 f5 mode_high osc_en ib vdd vss

* ------------------------------------------------------------------------------
* Ring
* ------------------------------------------------------------------------------

XT1    p1p p1n tap1 p2p p2n tap2 vss  transformer
XT2    p3p p3n tap3 p4p p4n tap4 vss  transformer
XCORE  p1p p1n p2p p2n p3p p3n p4p p4n tap1 tap2 tap3 tap4
+      mode_high osc_en ib vdd vss  qvco_core

* ------------------------------------------------------------------------------
* Banks
* ------------------------------------------------------------------------------

XBC1   p1p p1n c0 c1 c2 c3 c4 c5 vdd vss  bank_coarse
XBC2   p2p p2n c0 c1 c2 c3 c4 c5 vdd vss  bank_coarse
XBC3   p3p p3n c0 c1 c2 c3 c4 c5 vdd vss  bank_coarse
XBC4   p4p p4n c0 c1 c2 c3 c4 c5 vdd vss  bank_coarse
XBF1   p1p p1n f0 f1 f2 f3 f4 f5 vdd vss  bank_fine
XBF2   p2p p2n f0 f1 f2 f3 f4 f5 vdd vss  bank_fine
XBF3   p3p p3n f0 f1 f2 f3 f4 f5 vdd vss  bank_fine
XBF4   p4p p4n f0 f1 f2 f3 f4 f5 vdd vss  bank_fine

* ------------------------------------------------------------------------------
* Injection switches
* ------------------------------------------------------------------------------

* Ports 3 and 4 carry undriven copies so that all four ports see one load.
XSW1   p1p p1n g1 vdd vss  inj_switch
XSW2   p2p p2n g2 vdd vss  inj_switch
XSW3   p3p p3n g3 vdd vss  inj_switch
XSW4   p4p p4n g4 vdd vss  inj_switch

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------

XW1P   p1p   vss  cparasitic  c=10f
XW1N   p1n   vss  cparasitic  c=10f
XW2P   p2p   vss  cparasitic  c=10f
XW2N   p2n   vss  cparasitic  c=10f
XW3P   p3p   vss  cparasitic  c=10f
XW3N   p3n   vss  cparasitic  c=10f
XW4P   p4p   vss  cparasitic  c=10f
XW4N   p4n   vss  cparasitic  c=10f
XWT1   tap1  vss  cparasitic  c=5f
XWT2   tap2  vss  cparasitic  c=5f
XWT3   tap3  vss  cparasitic  c=5f
XWT4   tap4  vss  cparasitic  c=5f

.ends qvco
