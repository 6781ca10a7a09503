.subckt vco_buf vdd vss tp tn bp bn vbb vsw

* bp half
xcip tp gp cap_cmim w=8u l=8u
xrgp gp vbb vss rppd w=0.5u l=20u b=0
xmp dp gp vss vss sg13_lv_nmos w=10u l=0.13u ng=5 as=1.74p ad=1.74p ps=13.74u pd=13.74u
xrlp vdd dp vss rppd w=2u l=2u b=0
xcop dp bp cap_cmim w=10u l=10u
xrop bp vsw vss rppd w=0.5u l=20u b=0

* bn half
xcin tn gn cap_cmim w=8u l=8u
xrgn gn vbb vss rppd w=0.5u l=20u b=0
xmn dn gn vss vss sg13_lv_nmos w=10u l=0.13u ng=5 as=1.74p ad=1.74p ps=13.74u pd=13.74u
xrln vdd dn vss rppd w=2u l=2u b=0
xcon dn bn cap_cmim w=10u l=10u
xron bn vsw vss rppd w=0.5u l=20u b=0
.ends vco_buf
