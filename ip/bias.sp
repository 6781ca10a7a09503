.subckt bias vdd vss ibias vbt vbb vbd vsw

* reference diode, also the vco tail gate
xm0 ibias ibias vss vss sg13_lv_nmos w=2u l=0.26u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xrbt ibias vbt vss rppd w=0.5u l=2u b=0
xcbt vbt vss cap_cmim w=25u l=25u

* pmos mirror, 10 uA a leg
xmn1 pg ibias vss vss sg13_lv_nmos w=0.4u l=0.26u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u
xmp0 pg pg vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmp1 vbb pg vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 as=0.87p ad=0.58p ps=6.58u pd=4.58u
xmp2 vbd pg vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmp3 vsw pg vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u

* buffer bias, 20 uA
xmbb vbb vbb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xcbb vbb vss cap_cmim w=20u l=20u

* driver bias, 10 uA in one unit diode
xmbd vbd vbd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xcbd vbd vss cap_cmim w=20u l=20u

* switch level
xmsw vsw vsw vss vss sg13_lv_nmos w=64u l=0.13u ng=16 as=9.28p ad=9.28p ps=72u pd=72u
xcsw vsw vss cap_cmim w=40u l=40u

* supply decoupling
xcdd vdd vss cap_cmim w=20u l=20u
.ends bias
