* Trim DAC

* Four and sixteen DAC units, the only unit device of the array
.subckt trim_dac_unit4 d g s
xu1 d g s s sg13_lv_nmos w=0.7u l=7u
xu2 d g s s sg13_lv_nmos w=0.7u l=7u
xu3 d g s s sg13_lv_nmos w=0.7u l=7u
xu4 d g s s sg13_lv_nmos w=0.7u l=7u
.ends trim_dac_unit4

.subckt trim_dac_unit16 d g s
xq1 d g s trim_dac_unit4
xq2 d g s trim_dac_unit4
xq3 d g s trim_dac_unit4
xq4 d g s trim_dac_unit4
.ends trim_dac_unit16

* Every leg steers its current either into ix or into vdd, so the units stay
* in saturation and never move charge onto vref when a bit changes. The dump
* switch holds the leg near vdd minus one threshold, close to ix.
.subckt trim_dac vref trim0 trim1 trim2 trim3 trim4 trim5 ix vdd vss

* bit inverters
xip0 trim0n trim0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xin0 trim0n trim0 vss vss sg13_lv_nmos w=0.3u l=0.13u
xip1 trim1n trim1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xin1 trim1n trim1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xip2 trim2n trim2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xin2 trim2n trim2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xip3 trim3n trim3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xin3 trim3n trim3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xip4 trim4n trim4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xin4 trim4n trim4 vss vss sg13_lv_nmos w=0.3u l=0.13u
xip5 trim5n trim5 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xin5 trim5n trim5 vss vss sg13_lv_nmos w=0.3u l=0.13u

* Base leg, 2 units, always on. The element shrink grows more slowly than
* the excess current near code 63, most at slow, where a base of 10 units
* left code 63 at 1.47 times the shrink of code 32. Two units rather than
* four leave room for the larger unit current of the excess generators.
xsb ix vdd legb vss sg13_lv_nmos w=0.5u l=0.13u
xb1 legb vref vss vss sg13_lv_nmos w=0.7u l=7u
xb2 legb vref vss vss sg13_lv_nmos w=0.7u l=7u

* leg 0, 1 unit
xs0 ix trim0 leg0 vss sg13_lv_nmos w=0.5u l=0.13u
xd0 vdd trim0n leg0 vss sg13_lv_nmos w=0.5u l=0.13u
xl0 leg0 vref vss vss sg13_lv_nmos w=0.7u l=7u

* leg 1, 2 units
xs1 ix trim1 leg1 vss sg13_lv_nmos w=0.5u l=0.13u
xd1 vdd trim1n leg1 vss sg13_lv_nmos w=0.5u l=0.13u
xl1a leg1 vref vss vss sg13_lv_nmos w=0.7u l=7u
xl1b leg1 vref vss vss sg13_lv_nmos w=0.7u l=7u

* leg 2, 4 units
xs2 ix trim2 leg2 vss sg13_lv_nmos w=0.5u l=0.13u
xd2 vdd trim2n leg2 vss sg13_lv_nmos w=0.5u l=0.13u
xl2 leg2 vref vss trim_dac_unit4

* leg 3, 8 units
xs3 ix trim3 leg3 vss sg13_lv_nmos w=0.5u l=0.13u
xd3 vdd trim3n leg3 vss sg13_lv_nmos w=0.5u l=0.13u
xl3a leg3 vref vss trim_dac_unit4
xl3b leg3 vref vss trim_dac_unit4

* leg 4, 16 units
xs4 ix trim4 leg4 vss sg13_lv_nmos w=0.5u l=0.13u
xd4 vdd trim4n leg4 vss sg13_lv_nmos w=0.5u l=0.13u
xl4 leg4 vref vss trim_dac_unit16

* leg 5, 32 units
xs5 ix trim5 leg5 vss sg13_lv_nmos w=0.5u l=0.13u
xd5 vdd trim5n leg5 vss sg13_lv_nmos w=0.5u l=0.13u
xl5a leg5 vref vss trim_dac_unit16
xl5b leg5 vref vss trim_dac_unit16
.ends trim_dac
