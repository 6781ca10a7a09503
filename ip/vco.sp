.subckt vco vdd vss tp tn vtune band1 band0 vbt

* cross pair
* wide for gm (about 11 mS at 1 mA, slow_hot) at the cost of tank C
xmp tp tn tail vss sg13_lv_nmos w=80u l=0.13u ng=40 as=12.18p ad=11.6p ps=96.18u pd=91.6u
xmn tn tp tail vss sg13_lv_nmos w=80u l=0.13u ng=40 as=12.18p ad=11.6p ps=96.18u pd=91.6u

* tail, 40x the bias diode
xmtail tail vbt vss vss sg13_lv_nmos w=72u l=0.26u ng=18 as=11.6p ad=10.44p ps=85.8u pd=77.22u

* varactors, gate biased from vtune
* source, drain and bulk at vss keep every terminal pair under vtune plus the gate swing.
xccp tp vgp cap_cmim w=20u l=20u
xmvp vss vgp vss vss sg13_lv_nmos w=60u l=0.5u ng=30 as=9.28p ad=8.7p ps=73.28u pd=68.7u
xrvp vgp vtune vss rppd w=0.5u l=20u b=0
xccn tn vgn cap_cmim w=20u l=20u
xmvn vss vgn vss vss sg13_lv_nmos w=60u l=0.5u ng=30 as=9.28p ad=8.7p ps=73.28u pd=68.7u
xrvn vgn vtune vss rppd w=0.5u l=20u b=0

* band select inverters
xmi0n band0b band0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmi0p band0b band0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmi1n band1b band1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmi1p band1b band1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u

* band0 bank
* the floating switch carries the differential current; the small ones set its dc to vss.
* off, the plates are held at vdd through rppd from the inverted band bit, so no junction
* is forward biased by the swing and no current flows when the bank is on.
xcb0p tp x0p cap_cmim w=9u l=9u
xcb0n tn x0n cap_cmim w=9u l=9u
xms0 x0p band0 x0n vss sg13_lv_nmos w=24u l=0.13u ng=12 as=4.06p ad=3.48p ps=32.06u pd=27.48u
xmd0p x0p band0 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.16p ad=0.58p ps=9.16u pd=4.58u
xrb0p x0p band0b vss rppd w=0.5u l=20u b=0
xmd0n x0n band0 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.16p ad=0.58p ps=9.16u pd=4.58u
xrb0n x0n band0b vss rppd w=0.5u l=20u b=0

* band1 bank, twice band0
xcb1p tp x1p cap_cmim w=18u l=9u
xcb1n tn x1n cap_cmim w=18u l=9u
xms1 x1p band1 x1n vss sg13_lv_nmos w=48u l=0.13u ng=24 as=7.54p ad=6.96p ps=59.54u pd=54.96u
xmd1p x1p band1 vss vss sg13_lv_nmos w=8u l=0.13u ng=4 as=1.74p ad=1.16p ps=13.74u pd=9.16u
xrb1p x1p band1b vss rppd w=0.5u l=20u b=0
xmd1n x1n band1 vss vss sg13_lv_nmos w=8u l=0.13u ng=4 as=1.74p ad=1.16p ps=13.74u pd=9.16u
xrb1n x1n band1b vss rppd w=0.5u l=20u b=0

* fixed centre
xcfix tp tn cap_cmim w=10u l=10u

* supply decoupling
xcdvdd vdd vss cap_cmim w=40u l=40u
.ends vco
