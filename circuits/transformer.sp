* ==============================================================================
* transformer.sp  Coupled centre-tapped coil pair, pi model
* ==============================================================================

* Ideal L, K, R and C model of the tank transformer, kept outside every drawn
* cell. The series and shunt resistors share the loss equally at fq. With the
* coil's own capacitance, qcoil = 11.6 at 5.6 GHz gives a coil Q of 10.95 to
* 11.09 from 4.5 to 6 GHz, the other coil open.

* kcoil is 0.135 rather than the specification's 0.28. With the ring capacitors
* at a third of the port capacitance this keeps the modes 4:3 apart and holds
* the low mode to about 4 degrees of port quadrature error for 1 % more
* capacitance on T2 than on T1. At 0.28 that error is several times larger.

.subckt transformer a_p a_n a_tap b_p b_n b_tap vss
+ lcoil=1.559n kcoil=0.135 khalf=0.5 qcoil=11.6 fq=5.6g cpar=25f

.param lhalf  = {lcoil/(2*(1+khalf))}
.param kcross = {kcoil*(1+khalf)/2}
.param rhalf  = {2*3.14159265*fq*lcoil/(4*qcoil)}
.param rshunt = {2*qcoil*2*3.14159265*fq*lcoil}

* ------------------------------------------------------------------------------
* Coil a
* ------------------------------------------------------------------------------

La1    a_p    a_1    {lhalf}
Ra1    a_1    a_tap  {rhalf}
La2    a_tap  a_2    {lhalf}
Ra2    a_2    a_n    {rhalf}
Rsa    a_p    a_n    {rshunt}
Cpa1   a_p    vss    {cpar}
Cpa2   a_n    vss    {cpar}

* ------------------------------------------------------------------------------
* Coil b
* ------------------------------------------------------------------------------

Lb1    b_p    b_1    {lhalf}
Rb1    b_1    b_tap  {rhalf}
Lb2    b_tap  b_2    {lhalf}
Rb2    b_2    b_n    {rhalf}
Rsb    b_p    b_n    {rshunt}
Cpb1   b_p    vss    {cpar}
Cpb2   b_n    vss    {cpar}

* ------------------------------------------------------------------------------
* Coupling
* ------------------------------------------------------------------------------

* Halves of one coil couple by khalf. Each half couples to both halves of the
* other coil by kcross, which gives kcoil between the differential modes.
Ka     La1  La2  {khalf}
Kb     Lb1  Lb2  {khalf}
Kab11  La1  Lb1  {kcross}
Kab12  La1  Lb2  {kcross}
Kab21  La2  Lb1  {kcross}
Kab22  La2  Lb2  {kcross}

.ends transformer
