gm/ID sweep of sg13_lv_pmos
*------------------------------------------------------------------------------
* sweep_pmos.sp    gm/ID sweep of one sg13_lv_pmos
*------------------------------------------------------------------------------
* corner.inc holds the .lib section and .temp of the corner and is written
* into the run folder by make_tables.tcl. The save list must follow every reset,
* because reset drops it and the device vectors then hold only the last point.

.include corner.inc
.param length = 0.13u

XM1 d g 0 0 sg13_lv_pmos w=5u l={length} ng=1 m=1
vd  d 0 dc -0.3
vg  g 0 dc -0.5

.control
set wr_singlescale
set wr_vecnames
set appendwrite
set numdgt = 7
shell rm -f sweep.out

foreach length 0.13u 0.18u 0.25u 0.35u 0.5u 0.75u 1.0u 1.5u 2.0u
  alterparam length = $length
  reset
  save v(d)
  save @n.xm1.nsg13_lv_pmos[l]     @n.xm1.nsg13_lv_pmos[ids]   @n.xm1.nsg13_lv_pmos[gm]
  save @n.xm1.nsg13_lv_pmos[gds]   @n.xm1.nsg13_lv_pmos[cgg]   @n.xm1.nsg13_lv_pmos[cgs]
  save @n.xm1.nsg13_lv_pmos[cgd]   @n.xm1.nsg13_lv_pmos[cdd]   @n.xm1.nsg13_lv_pmos[cgsol]
  save @n.xm1.nsg13_lv_pmos[cgdol] @n.xm1.nsg13_lv_pmos[cjd]   @n.xm1.nsg13_lv_pmos[vdss]
  foreach vds -0.1 -0.2 -0.3 -0.4 -0.6 -0.9
    alter vd dc = $vds
    dc vg -0.1 -1.0 -0.01
    wrdata sweep.out v(d)
    + @n.xm1.nsg13_lv_pmos[l]     @n.xm1.nsg13_lv_pmos[ids]   @n.xm1.nsg13_lv_pmos[gm]
    + @n.xm1.nsg13_lv_pmos[gds]   @n.xm1.nsg13_lv_pmos[cgg]   @n.xm1.nsg13_lv_pmos[cgs]
    + @n.xm1.nsg13_lv_pmos[cgd]   @n.xm1.nsg13_lv_pmos[cdd]   @n.xm1.nsg13_lv_pmos[cgsol]
    + @n.xm1.nsg13_lv_pmos[cgdol] @n.xm1.nsg13_lv_pmos[cjd]   @n.xm1.nsg13_lv_pmos[vdss]
    destroy all
  end
end
.endc

.end
