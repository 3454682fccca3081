* pairs of fingers as Magic writes them (written for the tests)
.subckt cell d g s vdd
X0 d g s s sg13_hv_pmos ad=1p pd=4u as=2p ps=6u w=10u l=0.5u pre_layout=0
X1 s g d s sg13_hv_pmos ad=3p pd=8u as=5p ps=12u w=10u l=0.5u pre_layout=0
X2 d g s s sg13_hv_pmos ad=1p pd=4u as=1p ps=4u w=10u l=1u pre_layout=0
X3 vdd vdd vdd vdd sg13_hv_pmos ad=1p pd=4u as=0.9n ps=4m w=0.5u l=12u pre_layout=0
X4 d g vdd s sg13_hv_pmos ad=1p pd=4u as=1p ps=4u w=10u l=0.5u pre_layout=0
X5 d s cap_cmim l=16u w=16u
Cw0 d g 1.5f
.ends cell
