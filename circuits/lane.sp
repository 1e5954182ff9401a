.subckt lane_core vcc vdd vss pd ck8_p ck8_n iref rst_div h1_0 h1_1 h1_2 h1_3 h1_4 h1_5 hp_0 hp_1 hp_2 hp_3 hp_4 hp_5
+ lp_0 lp_1 lp_2 lp_3 lp_4 lp_5 ioff_0 ioff_1 ioff_2 ioff_3 ioff_4 ioff_5 ioff_6
+ mon_off_0 mon_off_1 mon_off_2 mon_off_3 mon_off_4 mon_off_5 mon_dly_0 mon_dly_1 mon_dly_2 mon_dly_3 mon_dly_4 mon_dly_5
+ d1g_0 d1g_1 d1g_2 d1g_3 d1g_4 d1g_5 d1g_6 d1g_7 d1g_8 d1g_9 d1g_10 d1g_11 d1g_12 d1g_13 d1g_14 d1g_15 ck1c mon


* SUPPLY SENSE
* Zero-volt sources split each supply by block group, so the lane bench reads every group's power.
vsense_front vcc vcc_front 0
vsense_decide vcc vcc_decide 0
vsense_clock vcc vcc_clock 0
vsense_demux vcc vcc_demux 0
vsense_level vcc vcc_level 0
vsense_bias vcc vcc_bias 0
vsense_monitor vcc vcc_monitor 0
vsense_dac vdd vdd_dac 0
vsense_divider vdd vdd_clock 0
vsense_cmos vdd vdd_level 0

* BIAS
xbias iref vbn vgn vcas vcc_bias vdd_dac vss bias

* FRONT END
xesd pd vcc_front vss input_esd
xesd_rep rep_in vcc_front vss input_esd
xsum pd rep_in tia_out rep_out hp_p hp_n lp_p lp_n ilp ioffm vbn vcc_front vss summing_node
xpa rep_out tia_out sin_p sin_n vbn vcc_front vss postamp

* CODE DACS
xdac_h1e h1_0 h1_1 h1_2 h1_3 h1_4 h1_5 vss ih1e vgn vcas vdd_dac vss idac6 unit=1
xdac_h1o h1_0 h1_1 h1_2 h1_3 h1_4 h1_5 vss ih1o vgn vcas vdd_dac vss idac6 unit=1
xdac_hp hp_0 hp_1 hp_2 hp_3 hp_4 hp_5 vss ihp vgn vcas vdd_dac vss idac6 unit=3  $ range for the HP cursor at slow and fast
xdac_lp lp_0 lp_1 lp_2 lp_3 lp_4 lp_5 vss ilp vgn vdd_dac vss idac6_lv unit=0.2  $ the LP pair is its cascode
xdac_ioff ioff_0 ioff_1 ioff_2 ioff_3 ioff_4 ioff_5 ioff_6 ioffm vgn vcas vdd_dac vss idac6 unit=0.1

* CLOCKS
xckrx ck8_p ck8_n ckr_p ckr_n vbn vcc_clock vss clock_rx
xdd ckr_p ckr_n ckd_p ckd_n vbn vdd_clock vcc_clock vss data_delay
xdiv ckd_p ckd_n rst_div ck4_p ck4_n ck2_p ck2_n ck1_p ck1_n vbn vdd_clock vcc_clock vss divider

* DECISIONS AND IIR-DFE
xse sin_p sin_n ckd_p ckd_n lato_p lato_n late_p late_n qe_p qe_n ih1e vbn vcc_decide vss sampler
xso sin_p sin_n ckd_n ckd_p late_p late_n lato_p lato_n qo_p qo_n ih1o vbn vcc_decide vss sampler
xmux late_p late_n lato_p lato_n ckd_p ckd_n mx_p mx_n vbn vcc_decide vss mux21
xiir mx_p mx_n hp_p hp_n lp_p lp_n ihp vbn vcc_front vss iir_dfe

* MONITOR
* The scan delay takes the clock ahead of data_delay, so mid code meets the data phase. The h1
* pair hears the odd master latch, as the even sampler's does, through its own h1 DAC.
xsd ckr_p ckr_n cks_p cks_n mon_dly_0 mon_dly_1 mon_dly_2 mon_dly_3 mon_dly_4 mon_dly_5 vbn vdd_dac vcc_monitor vss scan_delay
xmon sin_p sin_n cks_p cks_n lato_p lato_n mq_p mq_n moff_p moff_n ih1m vbn vcc_monitor vss monitor_slicer
* The offset DAC's outputs cross, so the monitor's threshold rises with mon_off.
xdac_mon mon_off_0 mon_off_1 mon_off_2 mon_off_3 mon_off_4 mon_off_5 moff_n moff_p vgn vcas vdd_dac vss offset_dac
xdac_h1m h1_0 h1_1 h1_2 h1_3 h1_4 h1_5 vss ih1m vgn vcas vdd_dac vss idac6 unit=1
xcap mq_p mq_n cks_p cks_n ck1_p ck1_n mc_p mc_n vbn vcc_monitor vss mon_capture
xc2c_mon mc_p mc_n mon vbn vcc_level vdd_level vss cml2cmos

* DEMUX
xdemux qe_p qe_n qo_p qo_n ckd_p ckd_n ck4_p ck4_n ck2_p ck2_n ck1_p ck1_n dl0_p dl0_n dl1_p dl1_n
+ dl2_p dl2_n dl3_p dl3_n dl4_p dl4_n dl5_p dl5_n dl6_p dl6_n dl7_p dl7_n dl8_p dl8_n dl9_p dl9_n
+ dl10_p dl10_n dl11_p dl11_n dl12_p dl12_n dl13_p dl13_n dl14_p dl14_n dl15_p dl15_n vbn vcc_demux vss
+ demux

* CML TO CMOS
xc2c_0 dl0_p dl0_n d1g_0 vbn vcc_level vdd_level vss cml2cmos
xc2c_1 dl1_p dl1_n d1g_1 vbn vcc_level vdd_level vss cml2cmos
xc2c_2 dl2_p dl2_n d1g_2 vbn vcc_level vdd_level vss cml2cmos
xc2c_3 dl3_p dl3_n d1g_3 vbn vcc_level vdd_level vss cml2cmos
xc2c_4 dl4_p dl4_n d1g_4 vbn vcc_level vdd_level vss cml2cmos
xc2c_5 dl5_p dl5_n d1g_5 vbn vcc_level vdd_level vss cml2cmos
xc2c_6 dl6_p dl6_n d1g_6 vbn vcc_level vdd_level vss cml2cmos
xc2c_7 dl7_p dl7_n d1g_7 vbn vcc_level vdd_level vss cml2cmos
xc2c_8 dl8_p dl8_n d1g_8 vbn vcc_level vdd_level vss cml2cmos
xc2c_9 dl9_p dl9_n d1g_9 vbn vcc_level vdd_level vss cml2cmos
xc2c_10 dl10_p dl10_n d1g_10 vbn vcc_level vdd_level vss cml2cmos
xc2c_11 dl11_p dl11_n d1g_11 vbn vcc_level vdd_level vss cml2cmos
xc2c_12 dl12_p dl12_n d1g_12 vbn vcc_level vdd_level vss cml2cmos
xc2c_13 dl13_p dl13_n d1g_13 vbn vcc_level vdd_level vss cml2cmos
xc2c_14 dl14_p dl14_n d1g_14 vbn vcc_level vdd_level vss cml2cmos
xc2c_15 dl15_p dl15_n d1g_15 vbn vcc_level vdd_level vss cml2cmos
xc2c_ck1 ck1_p ck1_n ck1c vbn vcc_level vdd_level vss cml2cmos
.ends lane_core

.subckt lane vcc vdd vss pd ck8_p ck8_n iref rst_div h1_0 h1_1 h1_2 h1_3 h1_4 h1_5 hp_0 hp_1 hp_2 hp_3 hp_4 hp_5
+ lp_0 lp_1 lp_2 lp_3 lp_4 lp_5 ioff_0 ioff_1 ioff_2 ioff_3 ioff_4 ioff_5 ioff_6
+ mon_off_0 mon_off_1 mon_off_2 mon_off_3 mon_off_4 mon_off_5 mon_dly_0 mon_dly_1 mon_dly_2 mon_dly_3 mon_dly_4 mon_dly_5
+ d1g_0 d1g_1 d1g_2
+ d1g_3 d1g_4 d1g_5 d1g_6 d1g_7 d1g_8 d1g_9 d1g_10 d1g_11 d1g_12 d1g_13 d1g_14 d1g_15 d250_0 d250_1
+ d250_2 d250_3 d250_4 d250_5 d250_6 d250_7 d250_8 d250_9 d250_10 d250_11 d250_12 d250_13 d250_14
+ d250_15 d250_16 d250_17 d250_18 d250_19 d250_20 d250_21 d250_22 d250_23 d250_24 d250_25 d250_26
+ d250_27 d250_28 d250_29 d250_30 d250_31 d250_32 d250_33 d250_34 d250_35 d250_36 d250_37 d250_38
+ d250_39 d250_40 d250_41 d250_42 d250_43 d250_44 d250_45 d250_46 d250_47 d250_48 d250_49 d250_50
+ d250_51 d250_52 d250_53 d250_54 d250_55 d250_56 d250_57 d250_58 d250_59 d250_60 d250_61 d250_62
+ d250_63 ck250 ck125 mon


* UP TO THE DEMUX LINES
xcore vcc vdd vss pd ck8_p ck8_n iref rst_div h1_0 h1_1 h1_2 h1_3 h1_4 h1_5 hp_0 hp_1 hp_2 hp_3 hp_4 hp_5
+ lp_0 lp_1 lp_2 lp_3 lp_4 lp_5 ioff_0 ioff_1 ioff_2 ioff_3 ioff_4 ioff_5 ioff_6
+ mon_off_0 mon_off_1 mon_off_2 mon_off_3 mon_off_4 mon_off_5 mon_dly_0 mon_dly_1 mon_dly_2 mon_dly_3 mon_dly_4 mon_dly_5
+ d1g_0 d1g_1 d1g_2 d1g_3 d1g_4 d1g_5 d1g_6 d1g_7 d1g_8 d1g_9 d1g_10 d1g_11 d1g_12 d1g_13 d1g_14 d1g_15 ck1c mon lane_core

* CMOS TREE
xtclk ck1c ck500 ck250 ck125 vdd vss tree_clock
xtree_0 d1g_0 ck1c ck500 ck250 d250_0 d250_1 d250_2 d250_3 vdd vss tree
xtree_1 d1g_1 ck1c ck500 ck250 d250_4 d250_5 d250_6 d250_7 vdd vss tree
xtree_2 d1g_2 ck1c ck500 ck250 d250_8 d250_9 d250_10 d250_11 vdd vss tree
xtree_3 d1g_3 ck1c ck500 ck250 d250_12 d250_13 d250_14 d250_15 vdd vss tree
xtree_4 d1g_4 ck1c ck500 ck250 d250_16 d250_17 d250_18 d250_19 vdd vss tree
xtree_5 d1g_5 ck1c ck500 ck250 d250_20 d250_21 d250_22 d250_23 vdd vss tree
xtree_6 d1g_6 ck1c ck500 ck250 d250_24 d250_25 d250_26 d250_27 vdd vss tree
xtree_7 d1g_7 ck1c ck500 ck250 d250_28 d250_29 d250_30 d250_31 vdd vss tree
xtree_8 d1g_8 ck1c ck500 ck250 d250_32 d250_33 d250_34 d250_35 vdd vss tree
xtree_9 d1g_9 ck1c ck500 ck250 d250_36 d250_37 d250_38 d250_39 vdd vss tree
xtree_10 d1g_10 ck1c ck500 ck250 d250_40 d250_41 d250_42 d250_43 vdd vss tree
xtree_11 d1g_11 ck1c ck500 ck250 d250_44 d250_45 d250_46 d250_47 vdd vss tree
xtree_12 d1g_12 ck1c ck500 ck250 d250_48 d250_49 d250_50 d250_51 vdd vss tree
xtree_13 d1g_13 ck1c ck500 ck250 d250_52 d250_53 d250_54 d250_55 vdd vss tree
xtree_14 d1g_14 ck1c ck500 ck250 d250_56 d250_57 d250_58 d250_59 vdd vss tree
xtree_15 d1g_15 ck1c ck500 ck250 d250_60 d250_61 d250_62 d250_63 vdd vss tree
.ends lane
