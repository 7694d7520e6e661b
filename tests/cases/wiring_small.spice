* integrator1, extracted by Magic
.subckt integrator1 INP INN P1 P2 VCMI VSS
X0 kp P1 xp VSS sg13_lv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=0.13u
X1 kn P1 xn VSS sg13_lv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=0.13u
X2 sp P2 fp VSS sg13_lv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=0.13u
X3 sn P2 fn VSS sg13_lv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=0.13u
X4 sp P1 VCMI VSS sg13_lv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=0.13u
X5 sn P1 VCMI VSS sg13_lv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=0.13u
X6 sp xp cap_cmim l=11.5u w=11.5u
X7 sn xn cap_cmim l=11.5u w=11.5u
C0 xp VSS 30f
C1 xn VSS 2.95e-14
C2 INP xp 4e-15
C3 xn INN 5e-15
C4 sp VSS 20f
C5 sn VSS 21f
C6 sp fp 2f
C7 fp VSS 50f
C8 fn VSS 40f
C9 kn sn 3f
C10 kp VSS 6f
C11 kn 0 2.5f
C12 stray xp 1f
Rfloat0 stray 0 1e15
.ends integrator1
