.subckt vco vdd vss tp tn ct vtune band1 band0 vbt

* cross pair
* 160u puts gm/I near its weak-inversion limit (6.8 mS a side at 0.37 mA, slow_hot), so start-up
* rests on gm, not on the tail current; the added capacitance came out of xcfix
xmp tp tn tail vss sg13_lv_nmos w=160u l=0.13u ng=80 as=23.78p ad=23.2p ps=187.78u pd=183.2u
xmn tn tp tail vss sg13_lv_nmos w=160u l=0.13u ng=80 as=23.78p ad=23.2p ps=187.78u pd=183.2u

* tail, switched with the band: the low bands carry more capacitance and loss for the same coil,
* so they get more current [R4, R5]. Units of 1u/1u at 12.5 uA, as the reference's four in bias,
* so the ratio holds: 59 always on, 18 more on band0, 33 more on band1, so bands 00, 01, 10, 11
* run 0.74, 0.96, 1.15, 1.38 mA [R13]
xmtail tail vbt vss vss sg13_lv_nmos w=59u l=1u ng=59 as=8.7p ad=8.7p ps=77.4u pd=77.4u
xmt0 t0 vbt vss vss sg13_lv_nmos w=18u l=1u ng=18 as=2.9p ad=2.61p ps=25.8u pd=23.22u
* series switches twice the width of their units, so they take little of the units' headroom
xmst0 tail band0 t0 vss sg13_lv_nmos w=20u l=0.13u ng=10 as=5.8p ad=5.8p ps=45.8u pd=45.8u
xmt1 t1 vbt vss vss sg13_lv_nmos w=33u l=1u ng=33 as=4.93p ad=4.93p ps=43.86u pd=43.86u
xmst1 tail band1 t1 vss sg13_lv_nmos w=36u l=0.13u ng=18 as=10.44p ad=10.44p ps=82.44u pd=82.44u

* varactors: inversion-mode nmos, source and drain on vtune, gate AC-coupled to the tank and
* biased at 1/2 vdd, so vgs runs -0.5 V to +0.5 V over vtune's reach plus at most the coupled swing,
* and no terminal pair nears the 1.6 V model limit at 1.32 V [R5]
* divider for the varactor gate bias: rppd 80 + 80 squares, ~30 uA; cmim holds it quiet
xrvb1 vdd vvb vss rppd w=0.5u l=40u b=0
xrvb2 vvb vss vss rppd w=0.5u l=40u b=0
xcvb vvb vss cap_cmim w=20u l=20u
* coupling 1.1 pF a side, large against the varactor so its swing reaches the tank
xccp tp vgp cap_cmim w=27u l=27u
* 64 um: about twice the ~39 fF band step in tuning over vtune's reach, so the bands overlap at the
* slow corners too once the varactor bias has settled
xmvp vtune vgp vtune vss sg13_lv_nmos w=64u l=0.5u ng=32 as=9.57p ad=9.28p ps=76.29u pd=73.28u
* 160 squares (~42 kohm) bias feed: light loss on the tank
xrvp vgp vvb vss rppd w=0.5u l=80u b=0
xccn tn vgn cap_cmim w=27u l=27u
xmvn vtune vgn vtune vss sg13_lv_nmos w=64u l=0.5u ng=32 as=9.57p ad=9.28p ps=76.29u pd=73.28u
xrvn vgn vvb vss rppd w=0.5u l=80u b=0

* band select inverters
xmi0n band0b band0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmi0p band0b band0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmi1n band1b band1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmi1p band1b band1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u

* band0 bank, about 39 fF differential a step, half the varactor's reach so bands overlap
* the floating switch carries the differential current; the small ones set its dc to vss.
* off, each plate sits at vdd/2 from an rppd divider on the inverted band bit, so the coupled
* swing keeps every junction reverse-biased and no terminal pair nears 1.6 V [R5];
* on, the inverted bit is low and the divider carries no current.
xcb0p tp x0p cap_cmim w=7.9u l=7.9u
xcb0n tn x0n cap_cmim w=7.9u l=7.9u
xms0 x0p band0 x0n vss sg13_lv_nmos w=24u l=0.13u ng=12 as=4.06p ad=3.48p ps=32.06u pd=27.48u
xmd0p x0p band0 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.16p ad=0.58p ps=9.16u pd=4.58u
* 120 squares each way (~31 kohm), ~20 uA when off
xrb0p x0p band0b vss rppd w=0.5u l=60u b=0
xrg0p x0p vss vss rppd w=0.5u l=60u b=0
xmd0n x0n band0 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.16p ad=0.58p ps=9.16u pd=4.58u
xrb0n x0n band0b vss rppd w=0.5u l=60u b=0
xrg0n x0n vss vss rppd w=0.5u l=60u b=0

* band1 bank, twice band0
xcb1p tp x1p cap_cmim w=15.8u l=7.9u
xcb1n tn x1n cap_cmim w=15.8u l=7.9u
xms1 x1p band1 x1n vss sg13_lv_nmos w=48u l=0.13u ng=24 as=7.54p ad=6.96p ps=59.54u pd=54.96u
xmd1p x1p band1 vss vss sg13_lv_nmos w=8u l=0.13u ng=4 as=1.74p ad=1.16p ps=13.74u pd=9.16u
xrb1p x1p band1b vss rppd w=0.5u l=60u b=0
xrg1p x1p vss vss rppd w=0.5u l=60u b=0
xmd1n x1n band1 vss vss sg13_lv_nmos w=8u l=0.13u ng=4 as=1.74p ad=1.16p ps=13.74u pd=9.16u
xrb1n x1n band1b vss rppd w=0.5u l=60u b=0
xrg1n x1n vss vss rppd w=0.5u l=60u b=0

* fixed centre: balances the band's ends inside 7.2 to 8.2 GHz at the crossings that push them
* furthest, slow MOS with fast passives (f_lo) and fast MOS with slow passives (f_hi)
xcfix tp tn cap_cmim w=7.3u l=7.3u

* centre tap feed: ~120 ohm drops the tank's level by I x 120 ohm, so a drain's peak,
* vdd - I Rct + A with A ~ I Rp / pi, follows the tail current at about half the rate and
* stays ~170 mV under the 1.6 V limit at fast_cold [R5, R13]; 8u wide for 1.4 mA
xrct vdd ct vss rppd w=8u l=3.3u b=0
* 4 pF, ~3 ohm at 2f for the pair's common-mode current
xcct ct vss cap_cmim w=52u l=52u

* supply decoupling
xcdvdd vdd vss cap_cmim w=40u l=40u
.ends vco
