* Operating points of a 10 um sg13_lv_nmos at L = 0.13 um, VDS = 0.6 V, VSB = 0, for the gyrator's starting sizes
.lib cornerMOSlv.lib mos_tt
.param vg=0.5
vd d 0 0.6
vg g 0 {vg}
xm1 d g 0 0 sg13_lv_nmos w=10u l=0.13u ng=5
.control
foreach v 0.45 0.5 0.55 0.6
  alterparam vg=$v
  reset
  op
  let id = -i(vd)
  let gm = @n.xm1.nsg13_lv_nmos[gm]
  let cgs = @n.xm1.nsg13_lv_nmos[cgs] + @n.xm1.nsg13_lv_nmos[cgsol]
  echo "vgs = $v"
  print id/10 gm/id cgs/10
end
.endc
.end
