* Even ring element

* Starved gate for even taps. It receives a high pulse, so the trimmed excess
* goes to the pull-up, whose edge ends the pulse. Every element is the same
* two-input gate: side is tied high except at elements 30 and 31, where it
* carries the clear and the injected pulse, so every tap sees the same load.
* The kit's MOS wrapper computes junction areas from w, so as, ad, ps and
* pd are left out.
.subckt ring_even in side out vbn vbp vbnx vbpx vdd vss

* Starving devices, 300 uA. L = 0.2 um keeps the overdrive near 0.3 V, so
* the edge stays starved close to the rail and settles within 300 ps.
xps np vbp vdd vdd sg13_lv_pmos w=16u l=0.2u
xns nn vbn foot vss sg13_lv_nmos w=6u l=0.2u

* trimmed excess on the pull-up, about 30 uA at code 32
xpx np vbpx vdd vdd sg13_lv_pmos w=4u l=0.2u

* Dummy of the odd element's excess device, held off, so that nn carries
* the same junction and overlap charge in both parities.
xnd nn vss foot vss sg13_lv_nmos w=2u l=0.2u

* Input switches at the minimum L. Longer ones limited the edge current
* and doubled the delay; their threshold spread sets most of the
* element-to-element spread of the shrink. A 2.75 um PMOS balances the
* pull-up and pull-down delays at every corner, where 3 um left the
* pull-down 2 to 5 ps slower, and takes 4% off the energy of a pass.
xsp out in np vdd sg13_lv_pmos w=2.75u l=0.13u
xsn out in nn vss sg13_lv_nmos w=2u l=0.13u

* Side input: a parallel pull-up and a foot device below the starving
* NMOS, wide so that its drop stays near 20 mV. The side pull-up sets how
* much an injected pulse loses at element 31, and its drain loads every tap.
* At 2 um it adds about 20 ps to the offset against 3 um and takes 0.6 pJ off
* a conversion. On the first revised element it took 95 ps off an injected
* pulse at 1 um, 24 ps at 2 um and 3 ps at 3 um.
xss out side np vdd sg13_lv_pmos w=2u l=0.13u
xsf foot side vss vss sg13_lv_nmos w=6u l=0.13u

.ends ring_even
