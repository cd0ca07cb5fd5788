Device tables at the supply

* read stack, both devices at one L
.subckt read_stack rbl rwl qb l=0.3u
xa rbl rwl mid 0 sg13_lv_nmos w=0.3u l={l}
xd mid qb 0 0 sg13_lv_nmos w=0.3u l={l}
.ends

* stdcell inv_1 sizes, L swept
.subckt inverter a y dd l=0.13u n=1
xn y a 0 0 sg13_lv_nmos w=0.74u l={l} m={n}
xp y a dd dd sg13_lv_pmos w=1.12u l={l} m={n}
.ends

* FO4 chain: shaping stage, stage under test (a to b), its load stage
.subckt fo4_chain in a b dd l=0.13u
x1 in a dd inverter l={l}
x1load a load1 dd inverter l={l} n=3
x2 a b dd inverter l={l}
x2load b load2 dd inverter l={l} n=3
x3 b c dd inverter l={l}
x3load c load3 dd inverter l={l} n=4
.ends

vdd dd 0 {vdd}
vgn gn 0 0
vsg dd gp 0

* nmos, 1 um wide, Vds = VDD
vn013 dn013 0 {vdd}
xn013 dn013 gn 0 0 sg13_lv_nmos w=1u l=0.13u
vn015 dn015 0 {vdd}
xn015 dn015 gn 0 0 sg13_lv_nmos w=1u l=0.15u
vn018 dn018 0 {vdd}
xn018 dn018 gn 0 0 sg13_lv_nmos w=1u l=0.18u
vn020 dn020 0 {vdd}
xn020 dn020 gn 0 0 sg13_lv_nmos w=1u l=0.2u
vn026 dn026 0 {vdd}
xn026 dn026 gn 0 0 sg13_lv_nmos w=1u l=0.26u
vn030 dn030 0 {vdd}
xn030 dn030 gn 0 0 sg13_lv_nmos w=1u l=0.3u
vn039 dn039 0 {vdd}
xn039 dn039 gn 0 0 sg13_lv_nmos w=1u l=0.39u
vn050 dn050 0 {vdd}
xn050 dn050 gn 0 0 sg13_lv_nmos w=1u l=0.5u
vn070 dn070 0 {vdd}
xn070 dn070 gn 0 0 sg13_lv_nmos w=1u l=0.7u
vn100 dn100 0 {vdd}
xn100 dn100 gn 0 0 sg13_lv_nmos w=1u l=1u
vn200 dn200 0 {vdd}
xn200 dn200 gn 0 0 sg13_lv_nmos w=1u l=2u

* pmos, 1 um wide, Vsd = VDD
vp013 dp013 0 0
xp013 dp013 gp dd dd sg13_lv_pmos w=1u l=0.13u
vp015 dp015 0 0
xp015 dp015 gp dd dd sg13_lv_pmos w=1u l=0.15u
vp018 dp018 0 0
xp018 dp018 gp dd dd sg13_lv_pmos w=1u l=0.18u
vp020 dp020 0 0
xp020 dp020 gp dd dd sg13_lv_pmos w=1u l=0.2u
vp026 dp026 0 0
xp026 dp026 gp dd dd sg13_lv_pmos w=1u l=0.26u
vp030 dp030 0 0
xp030 dp030 gp dd dd sg13_lv_pmos w=1u l=0.3u
vp039 dp039 0 0
xp039 dp039 gp dd dd sg13_lv_pmos w=1u l=0.39u
vp050 dp050 0 0
xp050 dp050 gp dd dd sg13_lv_pmos w=1u l=0.5u
vp070 dp070 0 0
xp070 dp070 gp dd dd sg13_lv_pmos w=1u l=0.7u
vp100 dp100 0 0
xp100 dp100 gp dd dd sg13_lv_pmos w=1u l=1u
vp200 dp200 0 0
xp200 dp200 gp dd dd sg13_lv_pmos w=1u l=2u

* read stacks, 0.3 um wide: selected, and unselected with RD on
vson013 son013 0 {vdd}
xson013 son013 dd dd read_stack l=0.13u
vsoff013 soff013 0 {vdd}
xsoff013 soff013 0 dd read_stack l=0.13u
vson015 son015 0 {vdd}
xson015 son015 dd dd read_stack l=0.15u
vsoff015 soff015 0 {vdd}
xsoff015 soff015 0 dd read_stack l=0.15u
vson018 son018 0 {vdd}
xson018 son018 dd dd read_stack l=0.18u
vsoff018 soff018 0 {vdd}
xsoff018 soff018 0 dd read_stack l=0.18u
vson020 son020 0 {vdd}
xson020 son020 dd dd read_stack l=0.2u
vsoff020 soff020 0 {vdd}
xsoff020 soff020 0 dd read_stack l=0.2u
vson026 son026 0 {vdd}
xson026 son026 dd dd read_stack l=0.26u
vsoff026 soff026 0 {vdd}
xsoff026 soff026 0 dd read_stack l=0.26u
vson030 son030 0 {vdd}
xson030 son030 dd dd read_stack l=0.3u
vsoff030 soff030 0 {vdd}
xsoff030 soff030 0 dd read_stack l=0.3u
vson039 son039 0 {vdd}
xson039 son039 dd dd read_stack l=0.39u
vsoff039 soff039 0 {vdd}
xsoff039 soff039 0 dd read_stack l=0.39u
vson050 son050 0 {vdd}
xson050 son050 dd dd read_stack l=0.5u
vsoff050 soff050 0 {vdd}
xsoff050 soff050 0 dd read_stack l=0.5u
vson070 son070 0 {vdd}
xson070 son070 dd dd read_stack l=0.7u
vsoff070 soff070 0 {vdd}
xsoff070 soff070 0 dd read_stack l=0.7u
vson100 son100 0 {vdd}
xson100 son100 dd dd read_stack l=1u
vsoff100 soff100 0 {vdd}
xsoff100 soff100 0 dd read_stack l=1u
vson200 son200 0 {vdd}
xson200 son200 dd dd read_stack l=2u
vsoff200 soff200 0 {vdd}
xsoff200 soff200 0 dd read_stack l=2u

* FO4 chains of kit devices
vin in 0 pulse(0 {vdd} 100n 5n 5n 2u 4u)
xc013 in a013 b013 dd fo4_chain l=0.13u
xc018 in a018 b018 dd fo4_chain l=0.18u
xc026 in a026 b026 dd fo4_chain l=0.26u
xc039 in a039 b039 dd fo4_chain l=0.39u
xc050 in a050 b050 dd fo4_chain l=0.5u

* FO4 chain of sg13g2_inv_1
xs1 as in dd 0 sg13g2_inv_1
xs1l1 ls1a as dd 0 sg13g2_inv_1
xs1l2 ls1b as dd 0 sg13g2_inv_1
xs1l3 ls1c as dd 0 sg13g2_inv_1
xs2 bs as dd 0 sg13g2_inv_1
xs2l1 ls2a bs dd 0 sg13g2_inv_1
xs2l2 ls2b bs dd 0 sg13g2_inv_1
xs2l3 ls2c bs dd 0 sg13g2_inv_1
xs3 cs bs dd 0 sg13g2_inv_1
xs3l1 ls3a cs dd 0 sg13g2_inv_1
xs3l2 ls3b cs dd 0 sg13g2_inv_1
xs3l3 ls3c cs dd 0 sg13g2_inv_1
xs3l4 ls3d cs dd 0 sg13g2_inv_1

.control
op
let supply = v(dd)
let half = supply/2
let step = supply/90
echo "supply_v = $&supply"
set supply = $&supply
set half = $&half
set step = $&step

* currents: gm/ID at every 5th point of a 91-point Vgs sweep
dc vgn 0 $supply $step
let top = v(gn)[90]
echo "nmos_gate_top_v = $&top"
foreach tag 013 015 018 020 026 030 039 050 070 100 200
  let id = -vn{$tag}#branch
  let gm = deriv(id)/deriv(v(gn))
  let on = id[90]
  let off = id[0]
  echo "nmos_l{$tag}_on_a = $&on"
  echo "nmos_l{$tag}_off_a = $&off"
  let k = 0
  while k le 18
    let idk = id[5*k]
    let gmid = gm[5*k]/id[5*k]
    echo "nmos_l{$tag}_v{$&k}_id_a = $&idk"
    echo "nmos_l{$tag}_v{$&k}_gmid = $&gmid"
    let k = k + 1
  end
end

dc vsg 0 $supply $step
let top = v(dd)[90] - v(gp)[90]
echo "pmos_gate_top_v = $&top"
foreach tag 013 015 018 020 026 030 039 050 070 100 200
  let id = vp{$tag}#branch
  let gm = deriv(id)/deriv(v(dd)-v(gp))
  let on = id[90]
  let off = id[0]
  echo "pmos_l{$tag}_on_a = $&on"
  echo "pmos_l{$tag}_off_a = $&off"
  let k = 0
  while k le 18
    let idk = id[5*k]
    let gmid = gm[5*k]/id[5*k]
    echo "pmos_l{$tag}_v{$&k}_id_a = $&idk"
    echo "pmos_l{$tag}_v{$&k}_gmid = $&gmid"
    let k = k + 1
  end
end

* read stacks
op
foreach tag 013 015 018 020 026 030 039 050 070 100 200
  let on = -vson{$tag}#branch
  let off = -vsoff{$tag}#branch
  echo "stack_l{$tag}_on_a = $&on"
  echo "stack_l{$tag}_off_a = $&off"
end

* FO4 delay, stage under test, both edges
tran 1n 4.2u
foreach tag 013 018 026 039 050
  let rise_s = -1
  let fall_s = -1
  meas tran rise_s trig v(a{$tag}) val=$half fall=1 targ v(b{$tag}) val=$half rise=1
  meas tran fall_s trig v(a{$tag}) val=$half rise=1 targ v(b{$tag}) val=$half fall=1
  let rise_ns = rise_s*1e9
  let fall_ns = fall_s*1e9
  echo "fo4_l{$tag}_rise_ns = $&rise_ns"
  echo "fo4_l{$tag}_fall_ns = $&fall_ns"
end
let rise_s = -1
let fall_s = -1
meas tran rise_s trig v(as) val=$half fall=1 targ v(bs) val=$half rise=1
meas tran fall_s trig v(as) val=$half rise=1 targ v(bs) val=$half fall=1
let rise_ns = rise_s*1e9
let fall_ns = fall_s*1e9
echo "fo4_inv1_rise_ns = $&rise_ns"
echo "fo4_inv1_fall_ns = $&fall_ns"
.endc
.end
