* capacitors on vcp in the flat Magic extraction of the biquad (signoff extract)
Cw17 bpn vcp 1.84045e-15
Cw94 bpp vcp 3.41099e-15
Cw170 cmfba vcp 5.73434e-15
Cw206 cmfbb vcp 1.4746e-16
Cw271 lpn vcp 3.1605e-16
Cw315 lpp vcp 3.3342e-16
Cw354 net_12_79_114_37 vcp 6.73e-18
Cw362 net_12_79_185_89 vcp 1.889e-17
Cw387 net_14_37_187_45 vcp 6.15e-18
Cw398 net_14_37_235_93 vcp 2.229e-17
Cw462 vbn vcp 4.5214e-16
Cw540 vbp vcp 8.50986e-15
Cw600 vcm vcp 2.19217e-15
Cw661 vcn vcp 2.5231e-14
Cw716 vcp vdd 8.48875e-14
Cw717 vcp vss 1e-14
Cw718 vcp xbias_ref 1.2615e-16
Cw719 vcp xbias_rmb2 2.241e-17
Cw720 vcp xbias_rmb3 2.123e-17
Cw721 vcp xbias_rmb4 2.6e-17
Cw722 vcp xbias_rmb5 1.956e-17
Cw723 vcp xbias_rmp21 2.195e-17
Cw724 vcp xbias_rr4 3.63e-18
Cw725 vcp xbias_rr9 1.813e-17
Cw726 vcp xgm1_b1 4.1e-18
Cw727 vcp xgm1_b2 1.261e-17
Cw728 vcp xgm1_bt 7.561e-17
Cw729 vcp xgm1_d1 7.6837e-16
Cw730 vcp xgm1_d2 7.9115e-16
Cw731 vcp xgm1_dump 9.04499e-15
Cw732 vcp xgm1_f1 9.4731e-16
Cw733 vcp xgm1_f2 1.0275e-15
Cw734 vcp xgm1_g11 1.924e-17
Cw735 vcp xgm1_g12 1.8152e-16
Cw736 vcp xgm1_rn2 4.76e-18
Cw737 vcp xgm1_srcn 3.919e-17
Cw738 vcp xgm1_srcp 2.57e-18
Cw739 vcp xgm2_bt 3.513e-17
Cw740 vcp xgm2_d1 2.929e-16
Cw741 vcp xgm2_d2 3.8067e-16
Cw742 vcp xgm2_dump 8.0301e-16
Cw743 vcp xgm2_g12 1.695e-17
Cw744 vcp xgm2_g14 1.2215e-16
Cw745 vcp xgm2_n2 4.052e-17
Cw746 vcp xgm2_rn1 7.46e-18
Cw747 vcp xgm2_srcn 1.835e-17
Cw748 vcp xgm2_srcp 2.135e-17
Cw749 vcp xgm3_bt 3.201e-17
Cw750 vcp xgm3_d1 2.9363e-16
Cw751 vcp xgm3_d2 3.1103e-16
Cw752 vcp xgm3_dump 1.10854e-15
Cw753 vcp xgm3_srcn 1.204e-17
Cw754 vcp xgm3_srcp 1.789e-17
Cw755 vcp xgm3_x1 2.005e-17
Cw756 vcp xgmq_b1 4.1e-18
Cw757 vcp xgmq_b2 4.1e-18
Cw758 vcp xgmq_bt 5.349e-17
Cw759 vcp xgmq_d1 7.6837e-16
Cw760 vcp xgmq_d2 7.979e-16
Cw761 vcp xgmq_dump 9.43341e-15
Cw762 vcp xgmq_f1 9.4731e-16
Cw763 vcp xgmq_f2 9.5142e-16
Cw764 vcp xgmq_g11 1.924e-17
Cw765 vcp xgmq_g12 1.924e-17
Cw766 vcp xgmq_srcn 1.441e-17
Cw767 vcp xgmq_srcp 1.708e-17
Cw768 vcp xgmq_x1 1.686e-17
