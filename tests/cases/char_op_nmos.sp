operating point of sg13_hv_nmos for the table check
.lib cornerMOShv.lib mos_tt
.temp 27
Vd d 0 1.65
Vg g 0 1.0
Vs s 0 0
Vb b 0 -0.3
XM1 d g s b sg13_hv_nmos w=5u l=1u ng=1
.control
set num_threads=1
op
print @n.xm1.nsg13_hv_nmos[ids] @n.xm1.nsg13_hv_nmos[gm] @n.xm1.nsg13_hv_nmos[gds] @n.xm1.nsg13_hv_nmos[gmb] @n.xm1.nsg13_hv_nmos[cgg] @n.xm1.nsg13_hv_nmos[cgs] @n.xm1.nsg13_hv_nmos[cgd] @n.xm1.nsg13_hv_nmos[vth] @n.xm1.nsg13_hv_nmos[vdss]
.endc
.end
