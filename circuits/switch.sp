.subckt switch g_hi g_lo cg_hi cg_lo drain vss

* HIGH SEGMENT
xlv_hi mid_hi g_hi vss vss sg13_lv_nmos w=400u l=0.13u ng=80   ; about 1 ohm on at ss, sized with the driver's last stage
xhv_hi drain cg_hi mid_hi vss sg13_hv_nmos w=1600u l=0.45u ng=160 ; 16 units, the larger share of the on-resistance at ff, 85 C and 1.08 V
xcm_hi1 mid_hi vss cap_cmim w=20u l=20u                         ; 4 x 0.62 pF holds the mid node under 1.32 V while the hv device cuts off
xcm_hi2 mid_hi vss cap_cmim w=20u l=20u
xcm_hi3 mid_hi vss cap_cmim w=20u l=20u
xcm_hi4 mid_hi vss cap_cmim w=20u l=20u

* LOW SEGMENT
xhv_lo drain cg_lo mid_lo vss sg13_hv_nmos w=1000u l=0.45u ng=100 ; lifted gate, a few ohm beside the rppd at every corner
xr_lo mid_lo x_lo vss rppd w=10u l=0.77u                         ; about 25 ohm, with the extracted core sets the 8.5 dB range step
xlv_lo x_lo g_lo vss vss sg13_lv_nmos w=120u l=0.13u ng=24       ; a few ohm, small beside the rppd
xcm_lo mid_lo vss cap_cmim w=20u l=20u                          ; 0.6 pF, the low segment's smaller hv couples less into its mid node

.ends switch
