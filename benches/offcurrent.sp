* offcurrent  sg13_lv channel off-current at ff, 1.32 V, 85 C

.lib cornerMOSlv.lib mos_ff
.temp 85
.param vdd=1.32 width=1u length=0.13u

vd d 0 {vdd}
vs vdd 0 {vdd}
vp p 0 0
xn d 0 0 0 sg13_lv_nmos w={width} l={length}
xp p vdd vdd vdd sg13_lv_pmos w={width} l={length}

.control
set num_threads=1
echo "| L (um) | W (um) | NMOS (nA) | PMOS (nA) | NMOS (nA/um) | PMOS (nA/um) |"
echo "|---|---|---|---|---|---|"
foreach l 0.13 0.15 0.2 0.3 0.5
  foreach w 0.15 0.3 1.0
    alterparam length = {$l*1e-6}
    alterparam width = {$w*1e-6}
    reset
    op
    let in = -i(vd)*1e9
    let ip = i(vp)*1e9
    let inw = in/$w
    let ipw = ip/$w
    echo "| $l | $w | $&in | $&ip | $&inw | $&ipw |"
  end
end
.endc
.end
