* ==============================================================================
* ring_ok.sp  Ring with cells inside each transformer only
* ==============================================================================

.subckt cell_pair a b vdd vss
XM1 a b vss vss sg13_lv_nmos w=4u l=0.13u
XM2 b a vss vss sg13_lv_nmos w=4u l=0.13u
.ends cell_pair

.subckt mode_cell sp sn dp dn bias vdd vss
XM1 dn sp tail vss sg13_lv_nmos w=2u l=0.13u
XM2 dp sn tail vss sg13_lv_nmos w=2u l=0.13u
XM3 tail bias vss vss sg13_lv_nmos w=4u l=0.26u
.ends mode_cell

.subckt qvco p1p p1n p2p p2n p3p p3n p4p p4n ib vdd vss
XD ib ib vss vss sg13_lv_nmos w=2u l=0.26u
X1 p1p p1n vdd vss cell_pair
X2 p2p p2n vdd vss cell_pair
X3 p3p p3n vdd vss cell_pair
X4 p4p p4n vdd vss cell_pair
XA p1p p1n p2p p2n ib vdd vss mode_cell
XB p2p p2n p1p p1n ib vdd vss mode_cell
XC p3p p3n p4p p4n ib vdd vss mode_cell
XD2 p4p p4n p3p p3n ib vdd vss mode_cell
XC23p p2p p3p cap_cmim w=10u l=10u
XC23n p2n p3n cap_cmim w=10u l=10u
XC41p p4p p1n cap_cmim w=10u l=10u
XC41n p4n p1p cap_cmim w=10u l=10u
XP1 tap vbp vdd vdd sg13_lv_pmos w=20u l=0.26u
XBUF1 o1 p1p vdd vss sg13g2_inv_1
XBUF3 o3 p3p vdd vss sg13g2_inv_1
XBUF4 o4 o3 vdd vss sg13g2_inv_1
.ends qvco
