gm/ID sweep of sg13_lv_nmos
*------------------------------------------------------------------------------
* sweep_nmos.sp    gm/ID sweep of one sg13_lv_nmos
*------------------------------------------------------------------------------
* corner.inc holds the .lib section and .temp of the corner and is written
* into the run folder by make_tables.tcl. The save list must follow every reset,
* because reset drops it and the device vectors then hold only the last point.

.include corner.inc
.param length = 0.13u

XM1 d g 0 0 sg13_lv_nmos w=5u l={length} ng=1 m=1
vd  d 0 dc 0.3
vg  g 0 dc 0.5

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
  save @n.xm1.nsg13_lv_nmos[l]     @n.xm1.nsg13_lv_nmos[ids]   @n.xm1.nsg13_lv_nmos[gm]
  save @n.xm1.nsg13_lv_nmos[gds]   @n.xm1.nsg13_lv_nmos[cgg]   @n.xm1.nsg13_lv_nmos[cgs]
  save @n.xm1.nsg13_lv_nmos[cgd]   @n.xm1.nsg13_lv_nmos[cdd]   @n.xm1.nsg13_lv_nmos[cgsol]
  save @n.xm1.nsg13_lv_nmos[cgdol] @n.xm1.nsg13_lv_nmos[cjd]   @n.xm1.nsg13_lv_nmos[vdss]
  foreach vds 0.1 0.2 0.3 0.4 0.6 0.9
    alter vd dc = $vds
    dc vg 0.1 1.0 0.01
    wrdata sweep.out v(d)
    + @n.xm1.nsg13_lv_nmos[l]     @n.xm1.nsg13_lv_nmos[ids]   @n.xm1.nsg13_lv_nmos[gm]
    + @n.xm1.nsg13_lv_nmos[gds]   @n.xm1.nsg13_lv_nmos[cgg]   @n.xm1.nsg13_lv_nmos[cgs]
    + @n.xm1.nsg13_lv_nmos[cgd]   @n.xm1.nsg13_lv_nmos[cdd]   @n.xm1.nsg13_lv_nmos[cgsol]
    + @n.xm1.nsg13_lv_nmos[cgdol] @n.xm1.nsg13_lv_nmos[cjd]   @n.xm1.nsg13_lv_nmos[vdss]
    destroy all
  end
end
.endc

.end
