.subckt cell D G S B
X0 D G S B sg13_hv_nmos ad=1.9p pd=10.38u as=2p ps=11.1u w=10x l=0.45u
.ends cell
