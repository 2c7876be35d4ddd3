.subckt mira_cdac vrefp vrefn vinp vinn samp
+ d1p d2p d3p d4p d5p d6p d7p d8p d9p
+ d1n d2n d3n d4n d5n d6n d7n d8n d9n
* samp at avdd level tracks when high, d1..d9 at dvdd level put the bottom plate of the 256 to 1-unit group on vrefn when high

* ammeter of the charge drawn from vrefp
vam vrefp vsw dc 0

* top-plate sampling
xsp topp samp vinp vrefn sg13_hv_nmos w=4u l=0.45u ng=2 $ avdd gate passes 0 to 1 V, 2u fails to track a 0.5 V step
xsn topn samp vinn vrefn sg13_hv_nmos w=4u l=0.45u ng=2

* positive array
xc1p topp b1p cap_cmim w=1.14u l=1.14u m=256 $ minimum mim width, 2.13 fF a unit
xc2p topp b2p cap_cmim w=1.14u l=1.14u m=128
xc3p topp b3p cap_cmim w=1.14u l=1.14u m=64
xc4p topp b4p cap_cmim w=1.14u l=1.14u m=32
xc5p topp b5p cap_cmim w=1.14u l=1.14u m=16
xc6p topp b6p cap_cmim w=1.14u l=1.14u m=8
xc7p topp b7p cap_cmim w=1.14u l=1.14u m=4
xc8p topp b8p cap_cmim w=1.14u l=1.14u m=2
xc9p topp b9p cap_cmim w=1.14u l=1.14u m=1
xc0p topp b0p cap_cmim w=1.14u l=1.14u m=1

* positive drivers
xn1p b1p d1p vrefn vrefn sg13_lv_nmos w=2u l=0.13u ng=2 $ 0.5 ns fall of 0.27 pF effective
xp1p b1p d1p vsw vsw sg13_lv_pmos w=4u l=0.13u ng=4 $ 0.7 ns reset rise
xn2p b2p d2p vrefn vrefn sg13_lv_nmos w=1u l=0.13u $ half the group, same edge
xp2p b2p d2p vsw vsw sg13_lv_pmos w=2u l=0.13u ng=2
xn3p b3p d3p vrefn vrefn sg13_lv_nmos w=0.5u l=0.13u
xp3p b3p d3p vsw vsw sg13_lv_pmos w=1u l=0.13u
xn4p b4p d4p vrefn vrefn sg13_lv_nmos w=0.25u l=0.13u
xp4p b4p d4p vsw vsw sg13_lv_pmos w=0.5u l=0.13u
xn5p b5p d5p vrefn vrefn sg13_lv_nmos w=0.15u l=0.13u $ minimum width from here down
xp5p b5p d5p vsw vsw sg13_lv_pmos w=0.3u l=0.13u
xn6p b6p d6p vrefn vrefn sg13_lv_nmos w=0.15u l=0.13u
xp6p b6p d6p vsw vsw sg13_lv_pmos w=0.3u l=0.13u
xn7p b7p d7p vrefn vrefn sg13_lv_nmos w=0.15u l=0.13u
xp7p b7p d7p vsw vsw sg13_lv_pmos w=0.3u l=0.13u
xn8p b8p d8p vrefn vrefn sg13_lv_nmos w=0.15u l=0.13u
xp8p b8p d8p vsw vsw sg13_lv_pmos w=0.3u l=0.13u
xn9p b9p d9p vrefn vrefn sg13_lv_nmos w=0.15u l=0.13u
xp9p b9p d9p vsw vsw sg13_lv_pmos w=0.3u l=0.13u
xn0p b0p vrefn vrefn vrefn sg13_lv_nmos w=0.15u l=0.13u $ dummy unit held at vrefp
xp0p b0p vrefn vsw vsw sg13_lv_pmos w=0.3u l=0.13u

* negative array
xc1n topn b1n cap_cmim w=1.14u l=1.14u m=256
xc2n topn b2n cap_cmim w=1.14u l=1.14u m=128
xc3n topn b3n cap_cmim w=1.14u l=1.14u m=64
xc4n topn b4n cap_cmim w=1.14u l=1.14u m=32
xc5n topn b5n cap_cmim w=1.14u l=1.14u m=16
xc6n topn b6n cap_cmim w=1.14u l=1.14u m=8
xc7n topn b7n cap_cmim w=1.14u l=1.14u m=4
xc8n topn b8n cap_cmim w=1.14u l=1.14u m=2
xc9n topn b9n cap_cmim w=1.14u l=1.14u m=1
xc0n topn b0n cap_cmim w=1.14u l=1.14u m=1

* negative drivers
xn1n b1n d1n vrefn vrefn sg13_lv_nmos w=2u l=0.13u ng=2
xp1n b1n d1n vsw vsw sg13_lv_pmos w=4u l=0.13u ng=4
xn2n b2n d2n vrefn vrefn sg13_lv_nmos w=1u l=0.13u
xp2n b2n d2n vsw vsw sg13_lv_pmos w=2u l=0.13u ng=2
xn3n b3n d3n vrefn vrefn sg13_lv_nmos w=0.5u l=0.13u
xp3n b3n d3n vsw vsw sg13_lv_pmos w=1u l=0.13u
xn4n b4n d4n vrefn vrefn sg13_lv_nmos w=0.25u l=0.13u
xp4n b4n d4n vsw vsw sg13_lv_pmos w=0.5u l=0.13u
xn5n b5n d5n vrefn vrefn sg13_lv_nmos w=0.15u l=0.13u
xp5n b5n d5n vsw vsw sg13_lv_pmos w=0.3u l=0.13u
xn6n b6n d6n vrefn vrefn sg13_lv_nmos w=0.15u l=0.13u
xp6n b6n d6n vsw vsw sg13_lv_pmos w=0.3u l=0.13u
xn7n b7n d7n vrefn vrefn sg13_lv_nmos w=0.15u l=0.13u
xp7n b7n d7n vsw vsw sg13_lv_pmos w=0.3u l=0.13u
xn8n b8n d8n vrefn vrefn sg13_lv_nmos w=0.15u l=0.13u
xp8n b8n d8n vsw vsw sg13_lv_pmos w=0.3u l=0.13u
xn9n b9n d9n vrefn vrefn sg13_lv_nmos w=0.15u l=0.13u
xp9n b9n d9n vsw vsw sg13_lv_pmos w=0.3u l=0.13u
xn0n b0n vrefn vrefn vrefn sg13_lv_nmos w=0.15u l=0.13u
xp0n b0n vrefn vsw vsw sg13_lv_pmos w=0.3u l=0.13u
.ends mira_cdac
