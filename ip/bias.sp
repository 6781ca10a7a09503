.subckt bias vdd vss iref vbt vbb vbd vsw
* bias: 50 uA from the ibias pin (iref), copied x4 into the vco tail's reference (vbt); the buffer
* (vbb), the driver (vbd) and the switch level (vsw) come from bias_chain. rppd is about 260 ohm/sq,
* cap_cmim 1.5 fF/um2.

* pin reference: four separate 1u/1u units at 12.5 uA
xmr0 iref iref vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmr1 iref iref vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmr2 iref iref vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmr3 iref iref vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* tail reference: 200 uA into 16 of the tail's own 1u/1u units, so the tail's ~1.5 pF of gate
* charges from 200 uA, not from the pin's 50 uA
xmk kp iref vss vss sg13_lv_nmos w=4u l=1u ng=4 as=0.87p ad=0.58p ps=7.74u pd=5.16u
* the chain's 2u/0.5u pmos unit, 1:4
xpk kp kp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4 as=1.74p ad=1.16p ps=13.74u pd=9.16u
xpo vr kp vdd vdd sg13_lv_pmos w=32u l=0.5u ng=16 as=5.22p ad=4.64p ps=41.22u pd=36.64u
xmv vr vr vss vss sg13_lv_nmos w=16u l=1u ng=16 as=2.61p ad=2.32p ps=23.22u pd=20.64u
* one square (~290 ohm) and no capacitor: the tail's gate filters vbt, and a slower filter left
* vbt high for tens of ns after power-up, kicked by the tail's gate charge
xrbt vr vbt vss rppd w=2u l=2u b=0

* power-up kick: a fast supply ramp lifts kg through xckg, and xkn pulls kp down for ~4 ns
* (40 kohm x 0.1 pF), so xpo charges the tail's gate before iref has risen and holds it a little
* over its level while the tank grows. xrks (~3.9 kohm) sets xkn's current, which would otherwise
* follow vdd and the MOS corner and double the tank's swing at fast_cold. kg rests at vss, so xkn
* is off in operation and supply ripple does not reach kp through it.
xkn kp kg ks vss sg13_lv_nmos w=4u l=0.5u ng=2 as=1.16p ad=0.58p ps=9.16u pd=4.58u
xrks ks vss vss rppd w=1u l=15u b=0
xckg vdd kg cap_cmim w=8.2u l=8.2u
xrkg kg vss vss rppd w=0.5u l=76u b=0

* chain bias; its reference loop closes here, at the mirror gate that benches/bias.sp breaks
xchain vdd vss iref vpg vpg vbb vbd vsw bias_chain

* supply decoupling beside the mirrors, 0.6 pF
xcdd vdd vss cap_cmim w=20u l=20u
.ends bias

.subckt bias_chain vdd vss iref vpg vpm vbb vbd vsw
* The buffer and driver current is G + F - T, summed once at pc: G from a constant-gm
* reference on rppd, F a copy of ibias, T = (vdd - Vgs)/R from a replica of the switches.
* T is small where the switches' gate drive is weak (1.08 V, slow MOS), so the chain's gain
* rises there; G alone starved the slow corners, whose resistors are high (doc/failures.md).

* constant-gm reference, K = 4: xn1's overdrive is twice I.R, ~45 uA at tt
* 8 + 32 units of 2u/1u for matching
xn1 vng vng vss vss sg13_lv_nmos w=16u l=1u ng=8 as=2.9p ad=2.32p ps=22.9u pd=18.32u
xn2 vpg vng src vss sg13_lv_nmos w=64u l=1u ng=32 as=9.86p ad=9.28p ps=77.86u pd=73.28u
* 7 sq, ~1.9 kohm
xrs src vss vss rppd w=1u l=7u b=0
* mirror 1:1 in four 2u/0.5u units each; vpg carries no leg, so the loop settles in a few ns
xp4 vpg vpg vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4 as=1.74p ad=1.16p ps=13.74u pd=9.16u
xp3 vng vpm vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4 as=1.74p ad=1.16p ps=13.74u pd=9.16u

* start-up: su is pulled up by one T unit (xs2, ~12 uA, present as soon as vdd is) until xn1
* conducts, and xs1 meanwhile pulls vpg into vng; in operation xs3 holds su at vss, xs1 off
xs2 su pt vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xs3 su vng vss vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.32p ad=1.16p ps=17.16u pd=8.58u
xs1 vpg su vng vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* G: 16 units of xn1's own 2u/1u against its 8, ~98 uA at tt
xcg pc vng vss vss sg13_lv_nmos w=32u l=1u ng=16 as=5.22p ad=4.64p ps=41.22u pd=36.64u
* F: four of the tail reference's own 1u/1u units, 50 uA
xcf pc iref vss vss sg13_lv_nmos w=4u l=1u ng=4 as=0.87p ad=0.58p ps=7.74u pd=5.16u

* T: 54 sq at 4u wide (~3.5 kohm) into eight 2u/0.13u fingers, ~190 uA at tt; the 0.13u diode
* follows the switches' threshold over process and temperature; eight fingers, not two, halve
* its mismatch, which the subtraction amplifies (1.3x at tt)
xrt vdd nt vss rppd w=4u l=54u b=0
xnt nt nt vss vss sg13_lv_nmos w=16u l=0.13u ng=8 as=2.9p ad=2.32p ps=22.9u pd=18.32u
xnt2 pt nt vss vss sg13_lv_nmos w=16u l=0.13u ng=8 as=2.9p ad=2.32p ps=22.9u pd=18.32u
* pmos units 2u/0.5u from here on; L = 0.5u keeps pc and pt quick to settle; 16 units, ~12 uA each
xpt pt pt vdd vdd sg13_lv_pmos w=32u l=0.5u ng=16 as=5.22p ad=4.64p ps=41.22u pd=36.64u
* 7 units against 16: ~84 uA out of pc
xct pc pt vdd vdd sg13_lv_pmos w=14u l=0.5u ng=7 as=2.32p ad=2.32p ps=18.32u pd=18.32u

* sum, ~65 uA at tt in five units
xpc pc pc vdd vdd sg13_lv_pmos w=10u l=0.5u ng=5 as=1.74p ad=1.74p ps=13.74u pd=13.74u

* buffer: 16 units, ~0.2 mA at tt into one 2u/0.13u finger; each buffer half is five such fingers.
* The long-L reference never mirrors straight into a 0.13u device: it reaches pc through its own
* 2u/1u unit, pc reaches the diodes through pmos units, and each 0.13u diode is one finger of the
* device it biases, so every ratio is between equal units and carries no narrow-width error.
xpb vbb pc vdd vdd sg13_lv_pmos w=32u l=0.5u ng=16 as=5.22p ad=4.64p ps=41.22u pd=36.64u
xnb vbb vbb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
* 0.15 pF holds vbb against the RF the buffer gates couple back through their 10 kohm feeds
xcbb vbb vss cap_cmim w=10u l=10u

* driver: 14 units, ~0.18 mA at tt into one 10u/0.13u finger; the pair are ten such fingers a side;
* 14 rather than 9 buys ~1.5 dB of chain gain for the slow corners at the band's top
xpd vbd pc vdd vdd sg13_lv_pmos w=28u l=0.5u ng=14 as=4.64p ad=4.06p ps=36.64u pd=32.06u
xnd vbd vbd vss vss sg13_lv_nmos w=10u l=0.13u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u
xcbd vbd vss cap_cmim w=20u l=20u

* switch level: three T units (~36 uA) into ~2 kohm of rppd, with ~16 kohm from vdd: ~0.2 V at
* tt, 0.16 V at 1.08 V and slow MOS, 0.24 V at 1.32 V and fast MOS, so the switches' overdrive
* moves less than the supply. 2.4 pF holds it against the RF (~4 ns).
xpsw vsw pt vdd vdd sg13_lv_pmos w=6u l=0.5u ng=3 as=1.16p ad=1.16p ps=9.16u pd=9.16u
xrsw vsw vss vss rppd w=1u l=7.4u b=0
xrsd vdd vsw vss rppd w=1u l=62u b=0
xcsw vsw vss cap_cmim w=40u l=40u
.ends bias_chain
