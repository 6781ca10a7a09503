.subckt gate_quad vss bp bn gate goff a b vsw

* active pair
xsa bp gate a vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u
xsb bn gate b vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u

* dummies, opposite phase
* SC and SD copy SA and SB exactly (size, orientation, drain on the bp/bn side) so
* their off-state Cds feedthrough into a and b is equal and opposite.
xsc bn goff a vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u
xsd bp goff b vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u

* restore to vsw
* about 480 ohm: the sample held at turn-off decays in well under 0.15 ns, and its tail
* through the off-chip coupling would otherwise set the leakage.
xra a vsw vss rppd w=1u l=1.6u b=0
xrb b vsw vss rppd w=1u l=1.6u b=0
.ends gate_quad
