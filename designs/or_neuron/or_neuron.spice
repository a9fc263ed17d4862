* or_branch, written by swathsizer netlist from build/sizing/sizes.toml; do not edit

.subckt or_branch sum y y_dump co co_dump ref g s_a s_ab bank vcas vcasp clamp_low clamp_high en en_b vdd vss

* INPUT DEVICE AND COPIES
XM_1 md_1_1 line vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=10.0
XM_2 md line md_1_1 vss sky130_fd_pr__nfet_01v8 W=1.5 L=10.0
XM_3 md_2_1 line vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=10.0
XM_4 md line md_2_1 vss sky130_fd_pr__nfet_01v8 W=1.5 L=10.0
XO_1 od_1_1 line vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=10.0
XO_2 od line od_1_1 vss sky130_fd_pr__nfet_01v8 W=1.5 L=10.0
XO_3 od_2_1 line vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=10.0
XO_4 od line od_2_1 vss sky130_fd_pr__nfet_01v8 W=1.5 L=10.0
XC_1 cd_1_1 line vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=10.0
XC_2 cd line cd_1_1 vss sky130_fd_pr__nfet_01v8 W=1.5 L=10.0
XC_3 cd_2_1 line vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=10.0
XC_4 cd line cd_2_1 vss sky130_fd_pr__nfet_01v8 W=1.5 L=10.0
XS_1 sd_1_1 line vss vss sky130_fd_pr__nfet_01v8 W=1.54 L=10.0
XS_2 sd_1_2 line sd_1_1 vss sky130_fd_pr__nfet_01v8 W=1.54 L=10.0
XS_3 sd_1_3 line sd_1_2 vss sky130_fd_pr__nfet_01v8 W=1.54 L=10.0
XS_4 sd line sd_1_3 vss sky130_fd_pr__nfet_01v8 W=1.54 L=10.0
XDUMMYM_1 vss vss vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=10.0
XDUMMYM_2 vss vss vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=10.0
XKM_1 sum vcas md vss sky130_fd_pr__nfet_01v8 W=4.0 L=1.0
XKO_1 no vcas od vss sky130_fd_pr__nfet_01v8 W=4.0 L=1.0
XKC_1 ca vcas cd vss sky130_fd_pr__nfet_01v8 W=4.0 L=1.0
XKS_1 ns vcas sd vss sky130_fd_pr__nfet_01v8 W=1.0 L=1.0

* FOLLOWER
XF_1 vdd sum line line sky130_fd_pr__nfet_01v8 W=40.0 L=0.5
XF_2 vdd sum line line sky130_fd_pr__nfet_01v8 W=40.0 L=0.5
XFS_1 line nb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=2.0
XFS_2 line nb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=2.0
XFS_3 line nb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=2.0
XFS_4 line nb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=2.0
XFS_5 line nb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=2.0
XFS_6 line nb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=2.0
XFS_7 line nb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=2.0
XFS_8 line nb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=2.0

* DAMPING ON THE INPUT NODE
XRD sum damp vss sky130_fd_pr__res_xhigh_po_0p35 L=19.02 mult=1
XCD_1 vss damp vss vss sky130_fd_pr__nfet_01v8 W=5.69 L=5.69

* BIAS FROM THE BANK
XBN_1 nb bank vdd vdd sky130_fd_pr__pfet_01v8 W=0.6 L=20.0
XDN_1 nb nb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=2.0

* CASCODE GATE
XBC_1 vcas bank vdd vdd sky130_fd_pr__pfet_01v8 W=0.6 L=20.0
XKR_1 vcas vcas cf vss sky130_fd_pr__nfet_01v8 W=1.0 L=1.0
XMR_1 cf_1_1 cf vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=10.0
XMR_2 cf cf cf_1_1 vss sky130_fd_pr__nfet_01v8 W=1.5 L=10.0
XMR_3 cf_2_1 cf vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=10.0
XMR_4 cf cf cf_2_1 vss sky130_fd_pr__nfet_01v8 W=1.5 L=10.0

* REFERENCE COPIES ON THE BANK GATE
XPC_1 pc bank vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=20.0
XPC_2 pc bank vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=20.0
XPS_1 ps_1 bank vdd vdd sky130_fd_pr__pfet_01v8 W=1.54 L=20.0
XPS_2 ps bank ps_1 vdd sky130_fd_pr__pfet_01v8 W=1.54 L=20.0
XDUMMYP_1 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=20.0
XDUMMYP_2 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=20.0
XK_1 ca vcasp pc vdd sky130_fd_pr__pfet_01v8 W=1.0 L=1.0

* COMPARATOR CLAMPS
XCLN_1 vdd clamp_low ca vss sky130_fd_pr__nfet_01v8 W=2.0 L=0.6
XCLP_1 vss clamp_high ca vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.6

* COMPARATOR HYSTERESIS
XHY_1 hy_1 nb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=20.0
XHY_2 hy_2 nb hy_1 vss sky130_fd_pr__nfet_01v8 W=0.5 L=20.0
XHY_3 hy_3 nb hy_2 vss sky130_fd_pr__nfet_01v8 W=0.5 L=20.0
XHY_4 hy_4 nb hy_3 vss sky130_fd_pr__nfet_01v8 W=0.5 L=20.0
XHY_5 hy nb hy_4 vss sky130_fd_pr__nfet_01v8 W=0.5 L=20.0
XHYC_1 ca s_a hy vss sky130_fd_pr__nfet_01v8 W=1.0 L=0.6
XHYD_1 vdd s_ab hy vss sky130_fd_pr__nfet_01v8 W=1.0 L=0.6

* COMPARATOR INVERTERS
XI1N_1 s_a ca vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1.0
XI1P_1 s_a ca vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=4.0
XI2N_1 s_ab s_a vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1.0
XI2P_1 s_ab s_a vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=4.0

* OR-SUM STEERING
XI3N_1 s_a_late s_ab vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.6
XI3P_1 s_a_late s_ab vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.6
XSUMNORN1_1 sum_on_p s_a vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.6
XSUMNORN2_1 sum_on_p s_a_late vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.6
XSUMNORP1_1 sum_on_p_stack s_a vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.6
XSUMNORP2_1 sum_on_p s_a_late sum_on_p_stack vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.6
XSUMONN_1 sum_on_n sum_on_p vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.6
XSUMONP_1 sum_on_n sum_on_p vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.6
XSUMNANDN1_1 sum_off_n_stack s_a vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.6
XSUMNANDN2_1 sum_off_n s_a_late sum_off_n_stack vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.6
XSUMNANDP1_1 sum_off_n s_a vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.6
XSUMNANDP2_1 sum_off_n s_a_late vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.6
XSUMOFFN_1 sum_off_p sum_off_n vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.6
XSUMOFFP_1 sum_off_p sum_off_n vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.6
XSNC_1 co sum_on_n ns vss sky130_fd_pr__nfet_01v8 W=1.0 L=0.6
XSND_1 co_dump sum_off_n ns vss sky130_fd_pr__nfet_01v8 W=1.0 L=0.6
XSPC_1 co sum_on_p ps vdd sky130_fd_pr__pfet_01v8 W=1.0 L=0.6
XSPD_1 co_dump sum_off_p ps vdd sky130_fd_pr__pfet_01v8 W=1.0 L=0.6

* OUTPUT STEERING
XG1N_1 g_b g vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.6
XG1P_1 g_b g vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.6
XG2N_1 g_late g_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.6
XG2P_1 g_late g_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.6
XOUTNORN1_1 out_on_p g vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.6
XOUTNORN2_1 out_on_p g_late vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.6
XOUTNORP1_1 out_on_p_stack g vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.6
XOUTNORP2_1 out_on_p g_late out_on_p_stack vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.6
XOUTONN_1 out_on_n out_on_p vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.6
XOUTONP_1 out_on_n out_on_p vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.6
XOUTNANDN1_1 out_off_n_stack g vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.6
XOUTNANDN2_1 out_off_n g_late out_off_n_stack vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.6
XOUTNANDP1_1 out_off_n g vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.6
XOUTNANDP2_1 out_off_n g_late vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.6
XOUTOFFN_1 out_off_p out_off_n vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.6
XOUTOFFP_1 out_off_p out_off_n vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.6
XONY_1 y out_on_n no vss sky130_fd_pr__nfet_01v8 W=1.0 L=0.6
XOND_1 y_dump out_off_n no vss sky130_fd_pr__nfet_01v8 W=1.0 L=0.6
XOPY_1 y out_on_p ref vdd sky130_fd_pr__pfet_01v8 W=1.0 L=0.6
XOPD_1 y_dump out_off_p ref vdd sky130_fd_pr__pfet_01v8 W=1.0 L=0.6

* POWER-DOWN
XPDN_1 sum en_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.6
XPDG_1 line en_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.6
XPDB_1 nb en_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.6
XPDV_1 vcas en_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.6
XPDP_1 ca en vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.6
.ends

* or_refbank, written by swathsizer netlist from build/sizing/sizes.toml; do not edit

.subckt or_refbank iref bank r1 r2 r3 r4 t vrn vcasp en vdd vss

* INPUT DEVICE AND REFERENCES
XI_1 di bank vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=20.0
XI_2 di bank vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=20.0
XR1_1 d1 bank vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=20.0
XR1_2 d1 bank vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=20.0
XR2_1 d2 bank vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=20.0
XR2_2 d2 bank vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=20.0
XR3_1 d3 bank vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=20.0
XR3_2 d3 bank vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=20.0
XR4_1 d4 bank vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=20.0
XR4_2 d4 bank vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=20.0
XT_1 dt bank vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=20.0
XT_2 dt bank vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=20.0
XDUMMY_1 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=20.0
XDUMMY_2 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=20.0
XDUMMY_3 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=20.0
XDUMMY_4 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=20.0
XKI_1 iref vcasr di vdd sky130_fd_pr__pfet_01v8 W=20.0 L=0.5
XK1_1 r1 vcasr d1 vdd sky130_fd_pr__pfet_01v8 W=20.0 L=0.5
XK2_1 r2 vcasr d2 vdd sky130_fd_pr__pfet_01v8 W=20.0 L=0.5
XK3_1 r3 vcasr d3 vdd sky130_fd_pr__pfet_01v8 W=20.0 L=0.5
XK4_1 r4 vcasr d4 vdd sky130_fd_pr__pfet_01v8 W=20.0 L=0.5
XKT_1 t vcasr dt vdd sky130_fd_pr__pfet_01v8 W=20.0 L=0.5

* FOLLOWER
XF_1 vdd iref bank bank sky130_fd_pr__nfet_01v8 W=2.5 L=0.5
XF_2 vdd iref bank bank sky130_fd_pr__nfet_01v8 W=2.5 L=0.5
XF_3 vdd iref bank bank sky130_fd_pr__nfet_01v8 W=2.5 L=0.5
XF_4 vdd iref bank bank sky130_fd_pr__nfet_01v8 W=2.5 L=0.5
XFS_1 bank nb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=2.0
XFS_2 bank nb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=2.0
XFS_3 bank nb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=2.0
XFS_4 bank nb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=2.0
XFS_5 bank nb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=2.0
XFS_6 bank nb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=2.0
XFS_7 bank nb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=2.0
XFS_8 bank nb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=2.0
XFS_9 bank nb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=2.0
XFS_10 bank nb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=2.0
XFS_11 bank nb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=2.0
XFS_12 bank nb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=2.0

* CASCODE GATES
XG_1 vdd iref vcasr vcasr sky130_fd_pr__nfet_01v8 W=2.5 L=0.5
XGS_1 vcasr nb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=2.0
XGS_2 vcasr nb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=2.0
XGS_3 vcasr nb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=2.0
XPC_1 vcasp_1 vcasp vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=20.0
XPC_2 vcasp vcasp vcasp_1 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=20.0
XPS_1 vcasp nb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=2.0

* DAMPING ON THE INPUT NODE
XRD_1 iref damp_1 vss sky130_fd_pr__res_xhigh_po_0p35 L=13.59 mult=1
XRD_2 damp_1 damp_2 vss sky130_fd_pr__res_xhigh_po_0p35 L=13.59 mult=1
XRD_3 damp_2 damp vss sky130_fd_pr__res_xhigh_po_0p35 L=13.59 mult=1
XCD_1 vss damp vss vss sky130_fd_pr__nfet_01v8 W=7.19 L=7.19

* BIAS
XBN_1 nb bank vdd vdd sky130_fd_pr__pfet_01v8 W=0.6 L=20.0
XDN_1 nb nb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=2.0

* V_R,N
XBR_1 vrn bank vdd vdd sky130_fd_pr__pfet_01v8 W=0.6 L=20.0
XVA_1 vrn vrn vrn_mid vss sky130_fd_pr__nfet_01v8 W=0.5 L=2.0
XVB_1 vrn_mid vrn vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=20.0

* START-UP KICK
XEN_1 en_b en vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.6
XEP_1 en_b en vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.6
XKE_1 bank en kick_mid vss sky130_fd_pr__nfet_01v8 W=1.0 L=0.5
XKK_1 kick_mid kick vss vss sky130_fd_pr__nfet_01v8 W=1.0 L=0.5
XKCE_1 vcasr en cascode_kick vss sky130_fd_pr__nfet_01v8 W=1.0 L=0.5
XKCK_1 cascode_kick kick vss vss sky130_fd_pr__nfet_01v8 W=1.0 L=0.5
XTRIPN_1 low iref vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1.0
XTRIPP_1 low iref vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1.0
XBUFFERN_1 high low vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1.0
XBUFFERP_1 high low vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1.0
XL1N1_1 released en_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.6
XL1N2_1 released kick vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.6
XL1P1_1 released_stack en_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.6
XL1P2_1 released kick released_stack vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.6
XL2N1_1 kick high vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.6
XL2N2_1 kick released vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.6
XL2P1_1 kick_stack high vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.6
XL2P2_1 kick released kick_stack vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.6

* POWER-DOWN
XPDB_1 bank en vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.6
XPDI_1 iref en_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.6
XPDC_1 vcasp en vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.6
XPDR_1 vcasr en vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.6
XPDN_1 nb en_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.6
XPDV_1 vrn en_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.6
.ends

* or_neuron, written by swathsizer netlist from build/sizing/sizes.toml; do not edit

.subckt or_neuron x1 x2 x3 x4 w1 w2 w3 w4 iref y en vdd vss

* REFERENCE BANK
XBANK iref bank r1 r2 r3 r4 t vrn vcasp en vdd vss or_refbank
XEN_1 en_b en vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.6
XEP_1 en_b en vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.6

* INPUT BRANCHES
XBRANCH1 x1 y y_dump co co_dump r1 g1 s_a1 s_ab1 bank vcas1 vcasp vrn vcasp en en_b vdd vss or_branch
RJ1 x1 w1 sky130_fd_pr__res_generic_m1 W=1 L=1
XBRANCH2 x2 y y_dump co co_dump r2 g2 s_a2 s_ab2 bank vcas2 vcasp vrn vcasp en en_b vdd vss or_branch
RJ2 x2 w2 sky130_fd_pr__res_generic_m1 W=1 L=1
XBRANCH3 x3 y y_dump co co_dump r3 g3 s_a3 s_ab3 bank vcas3 vcasp vrn vcasp en en_b vdd vss or_branch
RJ3 x3 w3 sky130_fd_pr__res_generic_m1 W=1 L=1
XBRANCH4 x4 y y_dump co co_dump r4 g4 s_a4 s_ab4 bank vcas4 vcasp vrn vcasp en en_b vdd vss or_branch
RJ4 x4 w4 sky130_fd_pr__res_generic_m1 W=1 L=1

* LOCAL BIAS
XBN_1 nb bank vdd vdd sky130_fd_pr__pfet_01v8 W=0.6 L=20.0
XDN_1 nb nb vss vss sky130_fd_pr__nfet_01v8 W=1.0 L=4.0
XDN_2 nb nb vss vss sky130_fd_pr__nfet_01v8 W=1.0 L=4.0

* OR COMPARATOR
XCR_1 pcr_1 bank vdd vdd sky130_fd_pr__pfet_01v8 W=1.54 L=20.0
XCR_2 pcr bank pcr_1 vdd sky130_fd_pr__pfet_01v8 W=1.54 L=20.0
XDUMMYP_1 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 W=1.54 L=20.0
XDUMMYP_2 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 W=1.54 L=20.0
XKCR_1 co vcasp pcr vdd sky130_fd_pr__pfet_01v8 W=1.0 L=1.0
XCLN_1 vdd vrn co vss sky130_fd_pr__nfet_01v8 W=2.0 L=0.6
XCLP_1 vss vcasp co vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.6
XI1N_1 s_or_b co vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1.0
XI1P_1 s_or_b co vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=4.0
XI2N_1 s_or s_or_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1.0
XI2P_1 s_or s_or_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=4.0

* OR COMPARATOR HYSTERESIS
XHY_1 hy_1 nb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=20.0
XHY_2 hy_2 nb hy_1 vss sky130_fd_pr__nfet_01v8 W=0.5 L=20.0
XHY_3 hy_3 nb hy_2 vss sky130_fd_pr__nfet_01v8 W=0.5 L=20.0
XHY_4 hy_4 nb hy_3 vss sky130_fd_pr__nfet_01v8 W=0.5 L=20.0
XHY_5 hy_5 nb hy_4 vss sky130_fd_pr__nfet_01v8 W=0.5 L=20.0
XHY_6 hy_6 nb hy_5 vss sky130_fd_pr__nfet_01v8 W=0.5 L=20.0
XHY_7 hy_7 nb hy_6 vss sky130_fd_pr__nfet_01v8 W=0.5 L=20.0
XHY_8 hy_8 nb hy_7 vss sky130_fd_pr__nfet_01v8 W=0.5 L=20.0
XHY_9 hy_9 nb hy_8 vss sky130_fd_pr__nfet_01v8 W=0.5 L=20.0
XHY_10 hy nb hy_9 vss sky130_fd_pr__nfet_01v8 W=0.5 L=20.0
XHYC_1 co s_or_b hy vss sky130_fd_pr__nfet_01v8 W=1.0 L=0.6
XHYD_1 vdd s_or hy vss sky130_fd_pr__nfet_01v8 W=1.0 L=0.6

* OUTPUT SELECTS
XD1N_1 s_or_early_b s_or vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.6
XD1P_1 s_or_early_b s_or vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.6
XD2N_1 s_or_late s_or_early_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.6
XD2P_1 s_or_late s_or_early_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.6
XHIGHN1_1 or_high s_or_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.6
XHIGHN2_1 or_high s_or_early_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.6
XHIGHP1_1 or_high_stack s_or_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.6
XHIGHP2_1 or_high s_or_early_b or_high_stack vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.6
XLOWN1_1 sat_select s_or vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.6
XLOWN2_1 sat_select s_or_late vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.6
XLOWP1_1 sat_select_stack s_or vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.6
XLOWP2_1 sat_select s_or_late sat_select_stack vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.6
XG1N1_1 g1_b_stack s_a1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.6
XG1N2_1 g1_b or_high g1_b_stack vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.6
XG1P1_1 g1_b s_a1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.6
XG1P2_1 g1_b or_high vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.6
XGI1N_1 g1 g1_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.6
XGI1P_1 g1 g1_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.6
XG2N1_1 g2_b_stack s_a2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.6
XG2N2_1 g2_b or_high g2_b_stack vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.6
XG2P1_1 g2_b s_a2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.6
XG2P2_1 g2_b or_high vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.6
XGI2N_1 g2 g2_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.6
XGI2P_1 g2 g2_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.6
XG3N1_1 g3_b_stack s_a3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.6
XG3N2_1 g3_b or_high g3_b_stack vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.6
XG3P1_1 g3_b s_a3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.6
XG3P2_1 g3_b or_high vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.6
XGI3N_1 g3 g3_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.6
XGI3P_1 g3 g3_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.6
XG4N1_1 g4_b_stack s_a4 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.6
XG4N2_1 g4_b or_high g4_b_stack vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.6
XG4P1_1 g4_b s_a4 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.6
XG4P2_1 g4_b or_high vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.6
XGI4N_1 g4 g4_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.6
XGI4P_1 g4 g4_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.6

* SATURATION PATH
XKD_1 t vcas1 sd vss sky130_fd_pr__nfet_01v8 W=4.0 L=1.0
XD_1 sd_1_1 t vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=10.0
XD_2 sd t sd_1_1 vss sky130_fd_pr__nfet_01v8 W=1.5 L=10.0
XD_3 sd_2_1 t vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=10.0
XD_4 sd t sd_2_1 vss sky130_fd_pr__nfet_01v8 W=1.5 L=10.0
XSC_1 sc_1_1 t vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=10.0
XSC_2 sc t sc_1_1 vss sky130_fd_pr__nfet_01v8 W=1.5 L=10.0
XSC_3 sc_2_1 t vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=10.0
XSC_4 sc t sc_2_1 vss sky130_fd_pr__nfet_01v8 W=1.5 L=10.0
XDUMMYM_1 vss vss vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=10.0
XDUMMYM_2 vss vss vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=10.0
XKSC_1 sat vcas1 sc vss sky130_fd_pr__nfet_01v8 W=4.0 L=1.0

* SATURATION STEERING
XSL1N_1 sat_select_b sat_select vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.6
XSL1P_1 sat_select_b sat_select vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.6
XSL2N_1 sat_late sat_select_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.6
XSL2P_1 sat_late sat_select_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.6
XSATNORN1_1 sat_on_b sat_select vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.6
XSATNORN2_1 sat_on_b sat_late vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.6
XSATNORP1_1 sat_on_b_stack sat_select vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.6
XSATNORP2_1 sat_on_b sat_late sat_on_b_stack vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.6
XSATONN_1 sat_on sat_on_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.6
XSATONP_1 sat_on sat_on_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.6
XSATNANDN1_1 sat_off_stack sat_select vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.6
XSATNANDN2_1 sat_off sat_late sat_off_stack vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.6
XSATNANDP1_1 sat_off sat_select vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.6
XSATNANDP2_1 sat_off sat_late vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.6
XSAY_1 y sat_on sat vss sky130_fd_pr__nfet_01v8 W=1.0 L=0.6
XSAD_1 y_dump sat_off sat vss sky130_fd_pr__nfet_01v8 W=1.0 L=0.6

* DUMP HOLDERS
XHB_1 hold bank vdd vdd sky130_fd_pr__pfet_01v8 W=0.6 L=20.0
XHN_1 hold hold hold_x vss sky130_fd_pr__nfet_01v8 W=2.0 L=1.0
XHU_1 hold_x hold_x hold_m vss sky130_fd_pr__nfet_01v8 W=0.5 L=2.0
XHL_1 hold_m hold_x vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=20.0
XHYF_1 vdd hold y_dump vss sky130_fd_pr__nfet_01v8 W=2.0 L=1.0
XHYF_2 vdd hold y_dump vss sky130_fd_pr__nfet_01v8 W=2.0 L=1.0
XHYF_3 vdd hold y_dump vss sky130_fd_pr__nfet_01v8 W=2.0 L=1.0
XHYF_4 vdd hold y_dump vss sky130_fd_pr__nfet_01v8 W=2.0 L=1.0
XHYF_5 vdd hold y_dump vss sky130_fd_pr__nfet_01v8 W=2.0 L=1.0
XHYF_6 vdd hold y_dump vss sky130_fd_pr__nfet_01v8 W=2.0 L=1.0
XHYF_7 vdd hold y_dump vss sky130_fd_pr__nfet_01v8 W=2.0 L=1.0
XHYF_8 vdd hold y_dump vss sky130_fd_pr__nfet_01v8 W=2.0 L=1.0
XHYF_9 vdd hold y_dump vss sky130_fd_pr__nfet_01v8 W=2.0 L=1.0
XHYF_10 vdd hold y_dump vss sky130_fd_pr__nfet_01v8 W=2.0 L=1.0
XHYF_11 vdd hold y_dump vss sky130_fd_pr__nfet_01v8 W=2.0 L=1.0
XHYF_12 vdd hold y_dump vss sky130_fd_pr__nfet_01v8 W=2.0 L=1.0
XHYF_13 vdd hold y_dump vss sky130_fd_pr__nfet_01v8 W=2.0 L=1.0
XHYS_1 y_dump nb vss vss sky130_fd_pr__nfet_01v8 W=2.0 L=4.0
XHYS_2 y_dump nb vss vss sky130_fd_pr__nfet_01v8 W=2.0 L=4.0
XHYS_3 y_dump nb vss vss sky130_fd_pr__nfet_01v8 W=2.0 L=4.0
XHYS_4 y_dump nb vss vss sky130_fd_pr__nfet_01v8 W=2.0 L=4.0
XHYS_5 y_dump nb vss vss sky130_fd_pr__nfet_01v8 W=2.0 L=4.0
XHYS_6 y_dump nb vss vss sky130_fd_pr__nfet_01v8 W=2.0 L=4.0
XHYS_7 y_dump nb vss vss sky130_fd_pr__nfet_01v8 W=2.0 L=4.0
XHYS_8 y_dump nb vss vss sky130_fd_pr__nfet_01v8 W=2.0 L=4.0
XHYS_9 y_dump nb vss vss sky130_fd_pr__nfet_01v8 W=2.0 L=4.0
XHYS_10 y_dump nb vss vss sky130_fd_pr__nfet_01v8 W=2.0 L=4.0
XHYS_11 y_dump nb vss vss sky130_fd_pr__nfet_01v8 W=2.0 L=4.0
XHYS_12 y_dump nb vss vss sky130_fd_pr__nfet_01v8 W=2.0 L=4.0
XHYS_13 y_dump nb vss vss sky130_fd_pr__nfet_01v8 W=2.0 L=4.0
XHCF_1 vdd hold co_dump vss sky130_fd_pr__nfet_01v8 W=2.0 L=1.0
XHCF_2 vdd hold co_dump vss sky130_fd_pr__nfet_01v8 W=2.0 L=1.0
XHCF_3 vdd hold co_dump vss sky130_fd_pr__nfet_01v8 W=2.0 L=1.0
XHCF_4 vdd hold co_dump vss sky130_fd_pr__nfet_01v8 W=2.0 L=1.0
XHCF_5 vdd hold co_dump vss sky130_fd_pr__nfet_01v8 W=2.0 L=1.0
XHCS_1 co_dump nb vss vss sky130_fd_pr__nfet_01v8 W=2.0 L=4.0
XHCS_2 co_dump nb vss vss sky130_fd_pr__nfet_01v8 W=2.0 L=4.0
XHCS_3 co_dump nb vss vss sky130_fd_pr__nfet_01v8 W=2.0 L=4.0
XHCS_4 co_dump nb vss vss sky130_fd_pr__nfet_01v8 W=2.0 L=4.0
XHCS_5 co_dump nb vss vss sky130_fd_pr__nfet_01v8 W=2.0 L=4.0

* POWER-DOWN
XPDB_1 nb en_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.6
XPDT_1 t en_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.6
XPDC_1 co en vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.6
XPDH_1 hold en_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.6
XPDY_1 y_dump en_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.6
XPDCD_1 co_dump en_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.6
.ends
