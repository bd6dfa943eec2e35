DPDT cell alone: series gates after a step on x, at ss_hot (a hand check of blocks_tran)
* A second, separate deck for the gate timing of review R4-1: the extracted DPDT cell alone,
* x stepping up at 2 ns and down at 14 ns (100 ps edges) with la = lb = 0 held, 50 ohm on
* each RF port. Prints each series gate's time from x's mid-swing to the gate's 63% point on
* both edges (0.632 vdd rising, 0.368 vdd falling), and the slowest. It is no bench of the
* sign-off configuration; it is run by hand in a blocks_tran run folder at ss_hot, whose
* cells.spice holds the extracted cells:
*   signoff sim signoff/faithfuldelay.toml blocks_tran --corner ss_hot --out build/bt
*   cd build/bt/spec/blocks_tran/ss_hot && cp ../../../spice/.spiceinit . &&
*     ngspice -b ../../../../../benches/gate_step_dpdt.sp
* (the .spiceinit that signoff writes for its runs loads the kit's compact models)
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_wcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_wcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_ss
.temp 125
.param vdd=1.08
.include cells.spice
.option method=gear reltol=1e-4
Vdd vdd 0 {vdd}
Vss vss 0 0
Vx x 0 pwl(0 0 2n 0 2.1n {vdd} 14n {vdd} 14.1n 0)
XD a0 a1 b0 b1 x 0 0 vdd vss fd_dpdt_sw
Ra0 a0 0 50
Ra1 a1 0 50
Rb0 b0 0 50
Rb1 b1 0 50
.control
save x xd.g0 xd.g1 xd.g2 xd.g3
tran 1p 26n 0 2p
meas tran te1 when v(x)=0.54 rise=1
meas tran te2 when v(x)=0.54 fall=1
let worst = 0
foreach g xd.g0 xd.g1 xd.g2 xd.g3
  let ta = 1
  let tb = 1
  if v($g)[0] lt 0.54
    meas tran ta when v($g)=0.68256 rise=1
    meas tran tb when v($g)=0.39744 fall=1
  else
    meas tran ta when v($g)=0.39744 fall=1
    meas tran tb when v($g)=0.68256 rise=1
  end
  let t1 = (ta - te1)*1e9
  let t2 = (tb - te2)*1e9
  echo "$g: first edge $&t1 ns, second edge $&t2 ns"
  let worst = (worst + t1 + abs(worst - t1))/2
  let worst = (worst + t2 + abs(worst - t2))/2
end
echo "slowest series gate: $&worst ns"
.endc
.end
