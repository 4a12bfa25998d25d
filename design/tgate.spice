.subckt tgate a b on onb vdd vss
xn a on b vss sg13_hv_nmos w=0.5u l=0.45u ng=1     ; small for low injection, 11 kohm worst at ss_cold
xp a onb b vdd sg13_hv_pmos w=1u l=0.45u ng=1      ; twice the nmos, worst point still near 1.95 V
.ends tgate
