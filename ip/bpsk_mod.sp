.subckt bpsk_mod vss a b q qb mp mn

* straight pair
xs1 a q mp vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u
xs2 b q mn vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u

* crossed pair
xs3 a qb mn vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u
xs4 b qb mp vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u
.ends bpsk_mod
