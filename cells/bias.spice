* Bias generators

* Junction areas are left at zero on purpose, so that the kit's wrapper
* computes them from w.
.subckt bias ibias ix vbp vbn vbpx vbnx vref vdd vss

* bench current diode, ten units against two in series below
xmi0 ibias ibias vss vss sg13_lv_nmos w=5u l=10u
xmi1 ibias ibias vss vss sg13_lv_nmos w=5u l=10u
xmi2 ibias ibias vss vss sg13_lv_nmos w=5u l=10u
xmi3 ibias ibias vss vss sg13_lv_nmos w=5u l=10u
xmi4 ibias ibias vss vss sg13_lv_nmos w=5u l=10u
xmi5 ibias ibias vss vss sg13_lv_nmos w=5u l=10u
xmi6 ibias ibias vss vss sg13_lv_nmos w=5u l=10u
xmi7 ibias ibias vss vss sg13_lv_nmos w=5u l=10u
xmi8 ibias ibias vss vss sg13_lv_nmos w=5u l=10u
xmi9 ibias ibias vss vss sg13_lv_nmos w=5u l=10u

* 1 uA into the vbp generator, two units in series
xmn1a vbp ibias mn1 vss sg13_lv_nmos w=5u l=10u
xmn1b mn1 ibias vss vss sg13_lv_nmos w=5u l=10u

* vbp generator, 1 uA for 150 uA in the ring's 24u/1u starving PMOS
xgp vbp vbp vdd vdd sg13_lv_pmos w=2.55u l=25u

* copy of the vbp generator current into the vbn generator
xmp2 vbn vbp vdd vdd sg13_lv_pmos w=2.55u l=25u

* vbn generator, 1 uA for 150 uA in the ring's 6u/1u starving NMOS
xgn vbn vbn vss vss sg13_lv_nmos w=1.45u l=52u

* 0.8 uA into the DAC reference. The width is trimmed 10% below 0.8 of the
* generator, because the DAC units sit at a higher drain voltage than the
* reference and carry about 10% more.
xmp3 vref vbp vdd vdd sg13_lv_pmos w=1.84u l=25u

* DAC reference, eight DAC unit devices at 0.1 uA each
xur0 vref vref vss vss sg13_lv_nmos w=0.7u l=7u
xur1 vref vref vss vss sg13_lv_nmos w=0.7u l=7u
xur2 vref vref vss vss sg13_lv_nmos w=0.7u l=7u
xur3 vref vref vss vss sg13_lv_nmos w=0.7u l=7u
xur4 vref vref vss vss sg13_lv_nmos w=0.7u l=7u
xur5 vref vref vss vss sg13_lv_nmos w=0.7u l=7u
xur6 vref vref vss vss sg13_lv_nmos w=0.7u l=7u
xur7 vref vref vss vss sg13_lv_nmos w=0.7u l=7u

* Excess generators. They use the ring's excess devices' own L, so that
* generator and ring run at one current density. The widths set Ix/Idac to
* 2.04 (10 uA in a 16u/1u PMOS or 4u/1u NMOS at code 32, from 49 DAC units
* of 0.1 uA), which centres the trim between the slow and fast corners. They were set in the bias bench at typical: the copy xcy sits
* at a higher drain voltage than the vbpx diode and carries more, so the
* vbnx generator is narrower than the scale alone gives.

* vbpx generator, diode-connected through xtn and xtp
xgxa ix vbpx vdd vdd sg13_lv_pmos w=3.92u l=1u
xgxb ix vbpx vdd vdd sg13_lv_pmos w=3.92u l=1u

* Close the vbpx diode through a pass gate rather than a wire, because ix
* and vbpx are separate ports. It carries no DC current.
xtn ix vdd vbpx vss sg13_lv_nmos w=1u l=0.13u
xtp ix vss vbpx vdd sg13_lv_pmos w=1u l=0.13u

* Idac again into the vbnx generator, a copy of the vbpx generator
xcya vbnx vbpx vdd vdd sg13_lv_pmos w=3.92u l=1u
xcyb vbnx vbpx vdd vdd sg13_lv_pmos w=3.92u l=1u

* vbnx generator
xgy vbnx vbnx vss vss sg13_lv_nmos w=2.5u l=1u

* decoupling, about 11 fF/um2 in inversion
xdn vss vbn vss vss sg13_lv_nmos w=10u l=10u
xdp vdd vbp vdd vdd sg13_lv_pmos w=10u l=10u
xdpx1 vdd vbpx vdd vdd sg13_lv_pmos w=10u l=10u
xdpx2 vdd vbpx vdd vdd sg13_lv_pmos w=10u l=10u
xdnx1 vss vbnx vss vss sg13_lv_nmos w=10u l=10u
xdnx2 vss vbnx vss vss sg13_lv_nmos w=10u l=10u
.ends bias
