* Small array in the caparray format, two units for every capacitor but ck2
.subckt caparray ck1t ck1b cint cinb c12t c12b cd1t cd1b cx13t cx13b ck2t ck2b c21t c21b c23t c23b ck3t ck3b c32t c32b cd3t cd3b cx31t cx31b vss
xck1_1 ck1t ck1b cap_cmim w=5u l=5u
xck1_2 ck1t ck1b cap_cmim w=5u l=5u
xcin_1 cint cinb cap_cmim w=5u l=5u
xc12_1 c12t c12b cap_cmim w=5u l=5u
xcd1_1 cd1t cd1b cap_cmim w=5u l=5u
xcx13_1 cx13t cx13b cap_cmim w=5u l=5u
xck2_1 ck2t ck2b cap_cmim w=5u
+ l=5u
xck2_2 ck2t ck2b cap_cmim w=5u l=5u
xck2_3 ck2t ck2b cap_cmim w=5u l=5u
xc21_1 c21t c21b cap_cmim w=5u l=5u
xc23_1 c23t c23b cap_cmim w=5u l=5u
xck3_1 ck3t ck3b cap_cmim w=5u l=5u
xc32_1 c32t c32b cap_cmim w=5u l=5u
xcd3_1 cd3t cd3b cap_cmim w=5u l=5u
xcx31_1 cx31t cx31b cap_cmim w=5u l=5u
cck1t_par ck1t vss 1f
.ends caparray
