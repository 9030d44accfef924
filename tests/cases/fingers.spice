* three fingers of one device, one of them drawn flipped, two of another width
.subckt cell D G S B
X0 D G S B sg13_hv_nmos ad=1.9p pd=10.38u as=2p ps=11.1u w=10u l=0.45u pre_layout=0
X1 S G D B sg13_hv_nmos ad=3p pd=16u as=1.9p ps=10.38u w=10u l=0.45u pre_layout=0
X2 D G S B sg13_hv_nmos ad=1.9p pd=10.38u as=2p ps=11.1u w=10u l=0.45u pre_layout=0
X3 D G S B sg13_hv_nmos ad=0.95p pd=5.38u as=1p ps=5.5u w=5u l=0.45u pre_layout=0
X4 D G S B sg13_hv_nmos ad=0.95p pd=5.38u as=1p ps=5.5u w=5u l=0.45u pre_layout=0
X5 D B B rppd l=4u w=2u
Cw0 D G 1.5e-16
.ends cell
