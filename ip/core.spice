.subckt mira_core avdd avss dvdd g vfb vrefp vgn vcn vcp trim0 trim1 trim2 trim3 trim4 trim5 trim_half
+ fine_seg0 fine_seg1 fine_seg2 fine_seg3 fine_seg4
+ fine_div0 fine_div1 fine_div2 fine_div3 fine_div4 fine_div5 fine_div6 fine_div7 fine_div8 fine_div9 fine_div10 fine_div11 fine_div12 fine_div13 fine_div14

* main follower, 8 units of 200 uA
* every follower's p-well is isolated in a deep n-well on avdd and tied to its source,
* so the body effect carries no avss bounce onto vrefp
xfm1 avdd g vrefp vrefp sg13_hv_nmos w=320u l=0.45u ng=16 ; 320u at 0.45u gives gm/id near 20 at 27 C, and 24 mS for the eight at slow_hot
xfm2 avdd g vrefp vrefp sg13_hv_nmos w=320u l=0.45u ng=16
xfm3 avdd g vrefp vrefp sg13_hv_nmos w=320u l=0.45u ng=16
xfm4 avdd g vrefp vrefp sg13_hv_nmos w=320u l=0.45u ng=16
xfm5 avdd g vrefp vrefp sg13_hv_nmos w=320u l=0.45u ng=16
xfm6 avdd g vrefp vrefp sg13_hv_nmos w=320u l=0.45u ng=16
xfm7 avdd g vrefp vrefp sg13_hv_nmos w=320u l=0.45u ng=16
xfm8 avdd g vrefp vrefp sg13_hv_nmos w=320u l=0.45u ng=16

* main sinks
xsmc1 vrefp vcn smn1 avss sg13_hv_nmos w=40u l=1u ng=4
xsmm1 smn1 vgn avss avss sg13_hv_nmos w=80u l=2u ng=8
xsmc2 vrefp vcn smn2 avss sg13_hv_nmos w=40u l=1u ng=4
xsmm2 smn2 vgn avss avss sg13_hv_nmos w=80u l=2u ng=8
xsmc3 vrefp vcn smn3 avss sg13_hv_nmos w=40u l=1u ng=4
xsmm3 smn3 vgn avss avss sg13_hv_nmos w=80u l=2u ng=8
xsmc4 vrefp vcn smn4 avss sg13_hv_nmos w=40u l=1u ng=4
xsmm4 smn4 vgn avss avss sg13_hv_nmos w=80u l=2u ng=8
xsmc5 vrefp vcn smn5 avss sg13_hv_nmos w=40u l=1u ng=4
xsmm5 smn5 vgn avss avss sg13_hv_nmos w=80u l=2u ng=8
xsmc6 vrefp vcn smn6 avss sg13_hv_nmos w=40u l=1u ng=4
xsmm6 smn6 vgn avss avss sg13_hv_nmos w=80u l=2u ng=8
xsmc7 vrefp vcn smn7 avss sg13_hv_nmos w=40u l=1u ng=4
xsmm7 smn7 vgn avss avss sg13_hv_nmos w=80u l=2u ng=8
xsmc8 vrefp vcn smn8 avss sg13_hv_nmos w=40u l=1u ng=4
xsmm8 smn8 vgn avss avss sg13_hv_nmos w=80u l=2u ng=8

* replica follower and its sink, one unit
xfr avdd g sr sr sg13_hv_nmos w=320u l=0.45u ng=16
xsrc sr vcn srn avss sg13_hv_nmos w=40u l=1u ng=4
xsrm srn vgn avss avss sg13_hv_nmos w=80u l=2u ng=8

* trim resistor, 650 ohm for a linear 0.65 mV of the lsb
xrtrim sr vfb avss rppd w=2u l=4.9u b=0

* mid-scale source, 35 unit cells mirrored once into vfb: 32 for trim code 32 and 3 for
* the fine dac's three full segments at its centre code 48, so the centre drops nothing across rtrim at any temperature
* no lv switch in the units: an on switch would shift the mirrors' vds by only 6 mV, and
* its nodes floated to 1.6 V in the supply ramp while vgn still held the mirrors off
xmr mrs vgn avss avss sg13_hv_nmos w=105u l=15u ng=35 ; 35 unit mirrors as fingers of the unit's width
xmc mrd vcn mrs avss sg13_hv_nmos w=35u l=5u ng=35 ; the units' cascode
xmd1 mdm mrd avdd avdd sg13_hv_pmos w=28u l=2u ng=2 ; 1:1 pmos mirror at the bias pmos density, low-voltage cascode diode
xmd2 mrd vcp mdm avdd sg13_hv_pmos w=28u l=1u ng=2
xmid1 midm mrd avdd avdd sg13_hv_pmos w=28u l=2u ng=2
xmid2 vfb vcp midm avdd sg13_hv_pmos w=28u l=1u ng=2

* binary trim dac, one steered cell an lsb
* a cell steers its current to avdd when off, so its mirror never dumps charge on vgn
xtc0_0 vfb avdd vcn vgn trim0 trimb0 avss mira_trim_cell
xtc1_0 vfb avdd vcn vgn trim1 trimb1 avss mira_trim_cell
xtc1_1 vfb avdd vcn vgn trim1 trimb1 avss mira_trim_cell
xtc2_0 vfb avdd vcn vgn trim2 trimb2 avss mira_trim_cell
xtc2_1 vfb avdd vcn vgn trim2 trimb2 avss mira_trim_cell
xtc2_2 vfb avdd vcn vgn trim2 trimb2 avss mira_trim_cell
xtc2_3 vfb avdd vcn vgn trim2 trimb2 avss mira_trim_cell
xtc3_0 vfb avdd vcn vgn trim3 trimb3 avss mira_trim_cell
xtc3_1 vfb avdd vcn vgn trim3 trimb3 avss mira_trim_cell
xtc3_2 vfb avdd vcn vgn trim3 trimb3 avss mira_trim_cell
xtc3_3 vfb avdd vcn vgn trim3 trimb3 avss mira_trim_cell
xtc3_4 vfb avdd vcn vgn trim3 trimb3 avss mira_trim_cell
xtc3_5 vfb avdd vcn vgn trim3 trimb3 avss mira_trim_cell
xtc3_6 vfb avdd vcn vgn trim3 trimb3 avss mira_trim_cell
xtc3_7 vfb avdd vcn vgn trim3 trimb3 avss mira_trim_cell
xtc4_0 vfb avdd vcn vgn trim4 trimb4 avss mira_trim_cell
xtc4_1 vfb avdd vcn vgn trim4 trimb4 avss mira_trim_cell
xtc4_2 vfb avdd vcn vgn trim4 trimb4 avss mira_trim_cell
xtc4_3 vfb avdd vcn vgn trim4 trimb4 avss mira_trim_cell
xtc4_4 vfb avdd vcn vgn trim4 trimb4 avss mira_trim_cell
xtc4_5 vfb avdd vcn vgn trim4 trimb4 avss mira_trim_cell
xtc4_6 vfb avdd vcn vgn trim4 trimb4 avss mira_trim_cell
xtc4_7 vfb avdd vcn vgn trim4 trimb4 avss mira_trim_cell
xtc4_8 vfb avdd vcn vgn trim4 trimb4 avss mira_trim_cell
xtc4_9 vfb avdd vcn vgn trim4 trimb4 avss mira_trim_cell
xtc4_10 vfb avdd vcn vgn trim4 trimb4 avss mira_trim_cell
xtc4_11 vfb avdd vcn vgn trim4 trimb4 avss mira_trim_cell
xtc4_12 vfb avdd vcn vgn trim4 trimb4 avss mira_trim_cell
xtc4_13 vfb avdd vcn vgn trim4 trimb4 avss mira_trim_cell
xtc4_14 vfb avdd vcn vgn trim4 trimb4 avss mira_trim_cell
xtc4_15 vfb avdd vcn vgn trim4 trimb4 avss mira_trim_cell
xtc5_0 vfb avdd vcn vgn trim5 trimb5 avss mira_trim_cell
xtc5_1 vfb avdd vcn vgn trim5 trimb5 avss mira_trim_cell
xtc5_2 vfb avdd vcn vgn trim5 trimb5 avss mira_trim_cell
xtc5_3 vfb avdd vcn vgn trim5 trimb5 avss mira_trim_cell
xtc5_4 vfb avdd vcn vgn trim5 trimb5 avss mira_trim_cell
xtc5_5 vfb avdd vcn vgn trim5 trimb5 avss mira_trim_cell
xtc5_6 vfb avdd vcn vgn trim5 trimb5 avss mira_trim_cell
xtc5_7 vfb avdd vcn vgn trim5 trimb5 avss mira_trim_cell
xtc5_8 vfb avdd vcn vgn trim5 trimb5 avss mira_trim_cell
xtc5_9 vfb avdd vcn vgn trim5 trimb5 avss mira_trim_cell
xtc5_10 vfb avdd vcn vgn trim5 trimb5 avss mira_trim_cell
xtc5_11 vfb avdd vcn vgn trim5 trimb5 avss mira_trim_cell
xtc5_12 vfb avdd vcn vgn trim5 trimb5 avss mira_trim_cell
xtc5_13 vfb avdd vcn vgn trim5 trimb5 avss mira_trim_cell
xtc5_14 vfb avdd vcn vgn trim5 trimb5 avss mira_trim_cell
xtc5_15 vfb avdd vcn vgn trim5 trimb5 avss mira_trim_cell
xtc5_16 vfb avdd vcn vgn trim5 trimb5 avss mira_trim_cell
xtc5_17 vfb avdd vcn vgn trim5 trimb5 avss mira_trim_cell
xtc5_18 vfb avdd vcn vgn trim5 trimb5 avss mira_trim_cell
xtc5_19 vfb avdd vcn vgn trim5 trimb5 avss mira_trim_cell
xtc5_20 vfb avdd vcn vgn trim5 trimb5 avss mira_trim_cell
xtc5_21 vfb avdd vcn vgn trim5 trimb5 avss mira_trim_cell
xtc5_22 vfb avdd vcn vgn trim5 trimb5 avss mira_trim_cell
xtc5_23 vfb avdd vcn vgn trim5 trimb5 avss mira_trim_cell
xtc5_24 vfb avdd vcn vgn trim5 trimb5 avss mira_trim_cell
xtc5_25 vfb avdd vcn vgn trim5 trimb5 avss mira_trim_cell
xtc5_26 vfb avdd vcn vgn trim5 trimb5 avss mira_trim_cell
xtc5_27 vfb avdd vcn vgn trim5 trimb5 avss mira_trim_cell
xtc5_28 vfb avdd vcn vgn trim5 trimb5 avss mira_trim_cell
xtc5_29 vfb avdd vcn vgn trim5 trimb5 avss mira_trim_cell
xtc5_30 vfb avdd vcn vgn trim5 trimb5 avss mira_trim_cell
xtc5_31 vfb avdd vcn vgn trim5 trimb5 avss mira_trim_cell
xth vfb avdd vcn vgn trim_half trimb_half avss mira_trim_half

* fine trim dac, 96 codes of 1/16 lsb: 6 unit segments and a divider of 16 branches
* segment s is full below the code's upper part, feeds the divider at it and is off above it,
* and the divider passes a sixteenth of that segment's current for each count of the lower part
* a step adds or removes one branch, or hands the divided segment to vfb along with its last
* branch, so the dac is monotonic whatever the mismatch
xcfo vfb vcn fine_full avss sg13_hv_nmos w=5u l=5u ng=1 ; shared output cascode, 5 uA at most, the trim cascode's density
xcfd avdd vcn fine_dump avss sg13_hv_nmos w=6u l=5u ng=1 ; shared dump cascode, 6 uA at most
xfs0 fine_full fine_divide fine_dump vgn dvdd avss fine_seg0 fine_segb0 avss mira_fine_segment
xfs1 fine_full fine_divide fine_dump vgn fine_seg0 fine_segb0 fine_seg1 fine_segb1 avss mira_fine_segment
xfs2 fine_full fine_divide fine_dump vgn fine_seg1 fine_segb1 fine_seg2 fine_segb2 avss mira_fine_segment
xfs3 fine_full fine_divide fine_dump vgn fine_seg2 fine_segb2 fine_seg3 fine_segb3 avss mira_fine_segment
xfs4 fine_full fine_divide fine_dump vgn fine_seg3 fine_segb3 fine_seg4 fine_segb4 avss mira_fine_segment
xfs5 fine_full fine_divide fine_dump vgn fine_seg4 fine_segb4 avss dvdd avss mira_fine_segment
xfd0 vfb avdd vcn fine_divide fine_div0 fine_divb0 avss mira_fine_branch
xfd1 vfb avdd vcn fine_divide fine_div1 fine_divb1 avss mira_fine_branch
xfd2 vfb avdd vcn fine_divide fine_div2 fine_divb2 avss mira_fine_branch
xfd3 vfb avdd vcn fine_divide fine_div3 fine_divb3 avss mira_fine_branch
xfd4 vfb avdd vcn fine_divide fine_div4 fine_divb4 avss mira_fine_branch
xfd5 vfb avdd vcn fine_divide fine_div5 fine_divb5 avss mira_fine_branch
xfd6 vfb avdd vcn fine_divide fine_div6 fine_divb6 avss mira_fine_branch
xfd7 vfb avdd vcn fine_divide fine_div7 fine_divb7 avss mira_fine_branch
xfd8 vfb avdd vcn fine_divide fine_div8 fine_divb8 avss mira_fine_branch
xfd9 vfb avdd vcn fine_divide fine_div9 fine_divb9 avss mira_fine_branch
xfd10 vfb avdd vcn fine_divide fine_div10 fine_divb10 avss mira_fine_branch
xfd11 vfb avdd vcn fine_divide fine_div11 fine_divb11 avss mira_fine_branch
xfd12 vfb avdd vcn fine_divide fine_div12 fine_divb12 avss mira_fine_branch
xfd13 vfb avdd vcn fine_divide fine_div13 fine_divb13 avss mira_fine_branch
xfd14 vfb avdd vcn fine_divide fine_div14 fine_divb14 avss mira_fine_branch
xfd15 vfb avdd vcn fine_divide avss dvdd avss mira_fine_branch

* code complements on dvdd
xinn0 trimb0 trim0 avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1
xinp0 trimb0 trim0 dvdd dvdd sg13_lv_pmos w=1u l=0.13u ng=1
xinn1 trimb1 trim1 avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1
xinp1 trimb1 trim1 dvdd dvdd sg13_lv_pmos w=1u l=0.13u ng=1
xinn2 trimb2 trim2 avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1
xinp2 trimb2 trim2 dvdd dvdd sg13_lv_pmos w=1u l=0.13u ng=1
xinn3 trimb3 trim3 avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1
xinp3 trimb3 trim3 dvdd dvdd sg13_lv_pmos w=1u l=0.13u ng=1
xinn4 trimb4 trim4 avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1
xinp4 trimb4 trim4 dvdd dvdd sg13_lv_pmos w=1u l=0.13u ng=1
xinn5 trimb5 trim5 avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1
xinp5 trimb5 trim5 dvdd dvdd sg13_lv_pmos w=1u l=0.13u ng=1
xinn_half trimb_half trim_half avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1
xinp_half trimb_half trim_half dvdd dvdd sg13_lv_pmos w=1u l=0.13u ng=1
xinn_seg0 fine_segb0 fine_seg0 avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1
xinp_seg0 fine_segb0 fine_seg0 dvdd dvdd sg13_lv_pmos w=1u l=0.13u ng=1
xinn_seg1 fine_segb1 fine_seg1 avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1
xinp_seg1 fine_segb1 fine_seg1 dvdd dvdd sg13_lv_pmos w=1u l=0.13u ng=1
xinn_seg2 fine_segb2 fine_seg2 avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1
xinp_seg2 fine_segb2 fine_seg2 dvdd dvdd sg13_lv_pmos w=1u l=0.13u ng=1
xinn_seg3 fine_segb3 fine_seg3 avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1
xinp_seg3 fine_segb3 fine_seg3 dvdd dvdd sg13_lv_pmos w=1u l=0.13u ng=1
xinn_seg4 fine_segb4 fine_seg4 avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1
xinp_seg4 fine_segb4 fine_seg4 dvdd dvdd sg13_lv_pmos w=1u l=0.13u ng=1
xinn_div0 fine_divb0 fine_div0 avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1
xinp_div0 fine_divb0 fine_div0 dvdd dvdd sg13_lv_pmos w=1u l=0.13u ng=1
xinn_div1 fine_divb1 fine_div1 avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1
xinp_div1 fine_divb1 fine_div1 dvdd dvdd sg13_lv_pmos w=1u l=0.13u ng=1
xinn_div2 fine_divb2 fine_div2 avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1
xinp_div2 fine_divb2 fine_div2 dvdd dvdd sg13_lv_pmos w=1u l=0.13u ng=1
xinn_div3 fine_divb3 fine_div3 avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1
xinp_div3 fine_divb3 fine_div3 dvdd dvdd sg13_lv_pmos w=1u l=0.13u ng=1
xinn_div4 fine_divb4 fine_div4 avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1
xinp_div4 fine_divb4 fine_div4 dvdd dvdd sg13_lv_pmos w=1u l=0.13u ng=1
xinn_div5 fine_divb5 fine_div5 avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1
xinp_div5 fine_divb5 fine_div5 dvdd dvdd sg13_lv_pmos w=1u l=0.13u ng=1
xinn_div6 fine_divb6 fine_div6 avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1
xinp_div6 fine_divb6 fine_div6 dvdd dvdd sg13_lv_pmos w=1u l=0.13u ng=1
xinn_div7 fine_divb7 fine_div7 avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1
xinp_div7 fine_divb7 fine_div7 dvdd dvdd sg13_lv_pmos w=1u l=0.13u ng=1
xinn_div8 fine_divb8 fine_div8 avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1
xinp_div8 fine_divb8 fine_div8 dvdd dvdd sg13_lv_pmos w=1u l=0.13u ng=1
xinn_div9 fine_divb9 fine_div9 avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1
xinp_div9 fine_divb9 fine_div9 dvdd dvdd sg13_lv_pmos w=1u l=0.13u ng=1
xinn_div10 fine_divb10 fine_div10 avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1
xinp_div10 fine_divb10 fine_div10 dvdd dvdd sg13_lv_pmos w=1u l=0.13u ng=1
xinn_div11 fine_divb11 fine_div11 avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1
xinp_div11 fine_divb11 fine_div11 dvdd dvdd sg13_lv_pmos w=1u l=0.13u ng=1
xinn_div12 fine_divb12 fine_div12 avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1
xinp_div12 fine_divb12 fine_div12 dvdd dvdd sg13_lv_pmos w=1u l=0.13u ng=1
xinn_div13 fine_divb13 fine_div13 avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1
xinp_div13 fine_divb13 fine_div13 dvdd dvdd sg13_lv_pmos w=1u l=0.13u ng=1
xinn_div14 fine_divb14 fine_div14 avss avss sg13_lv_nmos w=0.5u l=0.13u ng=1
xinp_div14 fine_divb14 fine_div14 dvdd dvdd sg13_lv_pmos w=1u l=0.13u ng=1
.ends mira_core

.subckt mira_trim_cell out dump vcn vgn en enb avss
xm m vgn avss avss sg13_hv_nmos w=3u l=15u ng=1 ; 1 uA at the sinks' density, 45 um2 for 0.8% sigma
xsa a en m avss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; lv switches on the 1.2 V code, the off side rises to vcn less a threshold, about 1.2 V
xsb b enb m avss sg13_lv_nmos w=0.5u l=0.13u ng=1
xca out vcn a avss sg13_hv_nmos w=1u l=5u ng=1
xcb dump vcn b avss sg13_hv_nmos w=1u l=5u ng=1
.ends mira_trim_cell

.subckt mira_trim_half out dump vcn vgn en enb avss
xm m vgn avss avss sg13_hv_nmos w=1.5u l=15u ng=1 ; half the unit's width at its length
xsa a en m avss sg13_lv_nmos w=0.5u l=0.13u ng=1
xsb b enb m avss sg13_lv_nmos w=0.5u l=0.13u ng=1
xca out vcn a avss sg13_hv_nmos w=1u l=5u ng=1
xcb dump vcn b avss sg13_hv_nmos w=1u l=5u ng=1
.ends mira_trim_half

.subckt mira_fine_segment full divide dump vgn used usedb on onb avss
xm m vgn avss avss sg13_hv_nmos w=3u l=15u ng=1 ; the trim unit's mirror, so three segments match the mid-scale's three units
xsu u used m avss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; used at or below the divided segment
xso dump usedb m avss sg13_lv_nmos w=0.5u l=0.13u ng=1
xsf full on u avss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; full below it
xsd divide onb u avss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends mira_fine_segment

.subckt mira_fine_branch out dump vcn divide en enb avss
xsa a en divide avss sg13_lv_nmos w=0.5u l=0.13u ng=1
xsb b enb divide avss sg13_lv_nmos w=0.5u l=0.13u ng=1
xca out vcn a avss sg13_hv_nmos w=1u l=2u ng=1 ; small, because the off side floats up and its charge lands in the divider at every step
xcb dump vcn b avss sg13_hv_nmos w=1u l=2u ng=1 ; about 15% sigma of a sixteenth, which the monotonicity does not rest on
.ends mira_fine_branch
