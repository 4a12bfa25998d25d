* Small array in the caparray format: ck1 two units, ck2 three, every other capacitor one
.subckt caparray sum1 t1 v1 out bin b12 bd1 sum2 t2 v2 b21 b23 sum3 t3 b32 bd3 vss
xck1_1 sum1 v1 cap_cmim w=5u l=5u
xck1_2 sum1 v1 cap_cmim w=5u l=5u
xcin_1 t1 bin cap_cmim w=5u l=5u
xc12_1 t1 b12 cap_cmim w=5u l=5u
xcd1_1 t1 bd1 cap_cmim w=5u l=5u
xcx13_1 sum1 out cap_cmim w=5u l=5u
xck2_1 sum2 v2 cap_cmim w=5u
+ l=5u
xck2_2 sum2 v2 cap_cmim w=5u l=5u
xck2_3 sum2 v2 cap_cmim w=5u l=5u
xc21_1 t2 b21 cap_cmim w=5u l=5u
xc23_1 t2 b23 cap_cmim w=5u l=5u
xck3_1 sum3 out cap_cmim w=5u l=5u
xc32_1 t3 b32 cap_cmim w=5u l=5u
xcd3_1 t3 bd3 cap_cmim w=5u l=5u
xcx31_1 sum3 v1 cap_cmim w=5u l=5u
cpar_sum1 sum1 vss 1f
.ends caparray
