* ==============================================================================
* bias.sp  Constant-gm reference, current sources and power-on reset
* ==============================================================================

.subckt bias en por_n ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 vdd vss

* ------------------------------------------------------------------------------
* Constant-gm core
* ------------------------------------------------------------------------------

XMC1   vbn    vbn    vss    vss  sg13_lv_nmos w=2u    l=1u         $ unit, 10 uA
XMC2   vbp    vbn    degen  vss  sg13_lv_nmos w=8u    l=1u ng=4    $ four units
XRC    degen  vss    vss         rppd w=1u l=40u                   $ 10.4 kohm sets gm
XMC3   vbn    vbp    vdd    vdd  sg13_lv_pmos w=8u    l=2u ng=4    $ long for mirror accuracy
XMC4   vbp    vbp    vdd    vdd  sg13_lv_pmos w=8u    l=2u ng=4

* start-up
XMS1   vbp    start  vbn    vss  sg13_lv_nmos w=1u    l=0.13u      $ kick, off once running
XMS2   start  vbn    vss    vss  sg13_lv_nmos w=0.3u  l=2u         $ weak, so the kick lasts
XMS3   start  vss    vdd    vdd  sg13_lv_pmos w=0.15u l=20u        $ 0.2 uA pull-up

* ------------------------------------------------------------------------------
* Output sources
* ------------------------------------------------------------------------------

XMI1   enb    en     vss    vss  sg13_lv_nmos w=0.5u  l=0.13u
XMI2   enb    en     vdd    vdd  sg13_lv_pmos w=1u    l=0.13u

XMR1   vbo    vbn    vss    vss  sg13_lv_nmos w=10u   l=1u ng=5    $ five units
XMR2   vbo    vbo    vdd    vdd  sg13_lv_pmos w=20u   l=1u ng=10   $ same as an output
XCR    vdd    vbo    cap_cmim w=10u l=10u

* Each source stays biased while en = 0 and only its drain gate opens. Switching
* the shared gate line instead disturbs every source for about 100 ns.
XMO0   d0    vbo    vdd    vdd  sg13_lv_pmos w=20u   l=1u ng=10   $ five units
XMN0   d0    en     ib0   vss  sg13_lv_nmos w=4u    l=0.13u
XMP0   d0    enb    ib0   vdd  sg13_lv_pmos w=4u    l=0.13u
XMO1   d1    vbo    vdd    vdd  sg13_lv_pmos w=20u   l=1u ng=10   $ five units
XMN1   d1    en     ib1   vss  sg13_lv_nmos w=4u    l=0.13u
XMP1   d1    enb    ib1   vdd  sg13_lv_pmos w=4u    l=0.13u
XMO2   d2    vbo    vdd    vdd  sg13_lv_pmos w=20u   l=1u ng=10   $ five units
XMN2   d2    en     ib2   vss  sg13_lv_nmos w=4u    l=0.13u
XMP2   d2    enb    ib2   vdd  sg13_lv_pmos w=4u    l=0.13u
XMO3   d3    vbo    vdd    vdd  sg13_lv_pmos w=20u   l=1u ng=10   $ five units
XMN3   d3    en     ib3   vss  sg13_lv_nmos w=4u    l=0.13u
XMP3   d3    enb    ib3   vdd  sg13_lv_pmos w=4u    l=0.13u
XMO4   d4    vbo    vdd    vdd  sg13_lv_pmos w=20u   l=1u ng=10   $ five units
XMN4   d4    en     ib4   vss  sg13_lv_nmos w=4u    l=0.13u
XMP4   d4    enb    ib4   vdd  sg13_lv_pmos w=4u    l=0.13u
XMO5   d5    vbo    vdd    vdd  sg13_lv_pmos w=20u   l=1u ng=10   $ five units
XMN5   d5    en     ib5   vss  sg13_lv_nmos w=4u    l=0.13u
XMP5   d5    enb    ib5   vdd  sg13_lv_pmos w=4u    l=0.13u
XMO6   d6    vbo    vdd    vdd  sg13_lv_pmos w=20u   l=1u ng=10   $ five units
XMN6   d6    en     ib6   vss  sg13_lv_nmos w=4u    l=0.13u
XMP6   d6    enb    ib6   vdd  sg13_lv_pmos w=4u    l=0.13u
XMO7   d7    vbo    vdd    vdd  sg13_lv_pmos w=20u   l=1u ng=10   $ five units
XMN7   d7    en     ib7   vss  sg13_lv_nmos w=4u    l=0.13u
XMP7   d7    enb    ib7   vdd  sg13_lv_pmos w=4u    l=0.13u
XMO8   d8    vbo    vdd    vdd  sg13_lv_pmos w=20u   l=1u ng=10   $ five units
XMN8   d8    en     ib8   vss  sg13_lv_nmos w=4u    l=0.13u
XMP8   d8    enb    ib8   vdd  sg13_lv_pmos w=4u    l=0.13u
XMO9   d9    vbo    vdd    vdd  sg13_lv_pmos w=20u   l=1u ng=10   $ five units
XMN9   d9    en     ib9   vss  sg13_lv_nmos w=4u    l=0.13u
XMP9   d9    enb    ib9   vdd  sg13_lv_pmos w=4u    l=0.13u
XMO10  d10   vbo    vdd    vdd  sg13_lv_pmos w=20u   l=1u ng=10   $ five units
XMN10  d10   en     ib10  vss  sg13_lv_nmos w=4u    l=0.13u
XMP10  d10   enb    ib10  vdd  sg13_lv_pmos w=4u    l=0.13u
XMO11  d11   vbo    vdd    vdd  sg13_lv_pmos w=20u   l=1u ng=10   $ five units
XMN11  d11   en     ib11  vss  sg13_lv_nmos w=4u    l=0.13u
XMP11  d11   enb    ib11  vdd  sg13_lv_pmos w=4u    l=0.13u

* ------------------------------------------------------------------------------
* Power-on reset
* ------------------------------------------------------------------------------

* supply level
XRL1   vdd    tap    vss         rhigh w=0.5u l=132u
XRL2   tap    vss    vss         rhigh w=0.5u l=88u
XML1   low    tap    vss    vss  sg13_lv_nmos w=1u    l=1u
XML2   low    vbp    vdd    vdd  sg13_lv_pmos w=2u    l=2u         $ 2.5 uA load

* supply slew, holds the timer while vdd rises faster than about 0.5 V/us
XCS    vdd    ramp   cap_cmim w=18u l=18u                          $ 0.5 pF
XMS4   ramp   vbn    vss    vss  sg13_lv_nmos w=0.15u l=5u         $ 0.15 uA bleed
XMS5   ramp   ramp   vss    vss  sg13_lv_nmos w=1u    l=1u
XMS6   calm   ramp   vss    vss  sg13_lv_nmos w=8u    l=1u ng=4    $ 8x, trips at 0.125 uA
XMS7   calm   vbp    vdd    vdd  sg13_lv_pmos w=0.8u  l=2u         $ 1 uA load
XMS8   slew   calm   vss    vss  sg13_lv_nmos w=0.5u  l=0.13u
XMS9   slew   calm   vdd    vdd  sg13_lv_pmos w=0.5u  l=0.13u

* timer
XMT1   timer  vbp    vdd    vdd  sg13_lv_pmos w=8u    l=2u ng=4    $ 10 uA
XCT    timer  vss    cap_cmim w=13u l=13u                          $ 0.25 pF
XMT2   timer  low    vss    vss  sg13_lv_nmos w=1u    l=0.13u
XMT3   timer  slew   vss    vss  sg13_lv_nmos w=1u    l=0.13u

* schmitt trigger and driver
XMT4   sp     timer  vdd    vdd  sg13_lv_pmos w=1u    l=0.13u
XMT5   trig   timer  sp     vdd  sg13_lv_pmos w=1u    l=0.13u
XMT6   sp     trig   vss    vdd  sg13_lv_pmos w=0.5u  l=0.13u
XMT7   trig   timer  sn     vss  sg13_lv_nmos w=0.5u  l=0.13u
XMT8   sn     timer  vss    vss  sg13_lv_nmos w=0.5u  l=0.13u
XMT9   sn     trig   vdd    vss  sg13_lv_nmos w=0.5u  l=0.13u

* Both caps keep por_n low while a 1 ns ramp outruns the Schmitt trigger.
XCP1   vdd    trig   cap_cmim w=3u l=3u
XCP2   por_n  vss    cap_cmim w=3u l=3u
XMT10  por_n  trig   vdd    vdd  sg13_lv_pmos w=1.5u  l=0.13u
XMT11  por_n  trig   vss    vss  sg13_lv_nmos w=1u    l=0.13u

.ends bias
