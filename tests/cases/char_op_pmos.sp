operating point of sg13_hv_pmos for the table check
.lib cornerMOShv.lib mos_tt
.temp 27
Vd d 0 1.65
Vg g 0 2.3
Vs s 0 3.3
Vb b 0 3.6
XM1 d g s b sg13_hv_pmos w=5u l=1u ng=1
.control
set num_threads=1
op
print @n.xm1.nsg13_hv_pmos[ids] @n.xm1.nsg13_hv_pmos[gm] @n.xm1.nsg13_hv_pmos[gds] @n.xm1.nsg13_hv_pmos[gmb] @n.xm1.nsg13_hv_pmos[cgg] @n.xm1.nsg13_hv_pmos[cgs] @n.xm1.nsg13_hv_pmos[cgd] @n.xm1.nsg13_hv_pmos[vth] @n.xm1.nsg13_hv_pmos[vdss]
.endc
.end
