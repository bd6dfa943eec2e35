fd_ctrl in d_cosim: smoke deck, loads code 21 then code 10
* Run:  bash benches/dcosim/build.sh OUTDIR
*       FD_COSIM_DIR=OUTDIR ngspice -b benches/dcosim/smoke.sp
* from any folder: ngspice expands $FD_COSIM_DIR in the .include below, and
* the generated file holds the absolute path of the compiled RTL.
* Prints the analog levels of L and X before LE 1 and after each LE, the
* codes they decode to, and "smoke: pass", or "smoke: FAIL" with exit code 1.

.include $FD_COSIM_DIR/fd_ctrl_cosim.inc

.param vdd=1.2
vdd vdd 0 {vdd}

* Stimulus at 50 MHz SCLK, 50 ps edges. Reset low until 10 ns.
* Frame 1 (code 21 = 10101, MSB first): SDI set at 20 + 20k ns, SCLK rises at
* 25 + 20k ns (k = 0..4); LE rises at 140 ns, 25 ns after the last SCLK edge.
* Frame 2 (code 10 = 01010): the same from 200 ns; LE rises at 320 ns.
vrst  rst_n 0 pwl(0 0 9.975n 0 10.025n {vdd})
vsclk sclk 0 pwl(0 0
+  24.975n 0  25.025n {vdd}  34.975n {vdd}  35.025n 0
+  44.975n 0  45.025n {vdd}  54.975n {vdd}  55.025n 0
+  64.975n 0  65.025n {vdd}  74.975n {vdd}  75.025n 0
+  84.975n 0  85.025n {vdd}  94.975n {vdd}  95.025n 0
+ 104.975n 0 105.025n {vdd} 114.975n {vdd} 115.025n 0
+ 204.975n 0 205.025n {vdd} 214.975n {vdd} 215.025n 0
+ 224.975n 0 225.025n {vdd} 234.975n {vdd} 235.025n 0
+ 244.975n 0 245.025n {vdd} 254.975n {vdd} 255.025n 0
+ 264.975n 0 265.025n {vdd} 274.975n {vdd} 275.025n 0
+ 284.975n 0 285.025n {vdd} 294.975n {vdd} 295.025n 0)
vsdi  sdi 0 pwl(0 0
+  19.975n 0  20.025n {vdd}  39.975n {vdd}  40.025n 0  59.975n 0  60.025n {vdd}
+  79.975n {vdd}  80.025n 0  99.975n 0 100.025n {vdd}
+ 199.975n {vdd} 200.025n 0 219.975n 0 220.025n {vdd} 239.975n {vdd} 240.025n 0
+ 259.975n 0 260.025n {vdd} 279.975n {vdd} 280.025n 0)
vle   le 0 pwl(0 0
+ 139.975n 0 140.025n {vdd} 159.975n {vdd} 160.025n 0
+ 319.975n 0 320.025n {vdd} 339.975n {vdd} 340.025n 0)

* Analog to digital at mid-supply, 50 ps bridge delays (XSPICE default 1 ns).
ain [sclk sdi le rst_n] [d_sclk d_sdi d_le d_rst_n] fd_in
.model fd_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
+ rise_delay=50p fall_delay=50p

* The logic: inputs, then outputs, vectors MSB first.
afd [d_sclk d_sdi d_le d_rst_n]
+   [d_sdo d_l4 d_l3 d_l2 d_l1 d_l0 d_x3 d_x2 d_x1 d_x0] fd_ctrl_cosim

* Digital to analog at 0 V and vdd, 50 ps edges (XSPICE default 1 ns).
aout [d_sdo d_l4 d_l3 d_l2 d_l1 d_l0 d_x3 d_x2 d_x1 d_x0]
+    [sdo l4 l3 l2 l1 l0 x3 x2 x1 x0] fd_out
.model fd_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ t_rise=50p t_fall=50p

.control
set num_threads=1
save l4 l3 l2 l1 l0 x3 x2 x1 x0 sdo
tran 10p 360n
* Before LE 1 (130 ns: frame 1 shifted in, outputs still at reset), then
* after each LE (150 ns: code 21; 330 ns: code 10).
meas tran l4_0 find v(l4) at=130n
meas tran l3_0 find v(l3) at=130n
meas tran l2_0 find v(l2) at=130n
meas tran l1_0 find v(l1) at=130n
meas tran l0_0 find v(l0) at=130n
meas tran x3_0 find v(x3) at=130n
meas tran x2_0 find v(x2) at=130n
meas tran x1_0 find v(x1) at=130n
meas tran x0_0 find v(x0) at=130n
meas tran l4_a find v(l4) at=150n
meas tran l3_a find v(l3) at=150n
meas tran l2_a find v(l2) at=150n
meas tran l1_a find v(l1) at=150n
meas tran l0_a find v(l0) at=150n
meas tran x3_a find v(x3) at=150n
meas tran x2_a find v(x2) at=150n
meas tran x1_a find v(x1) at=150n
meas tran x0_a find v(x0) at=150n
meas tran l4_b find v(l4) at=330n
meas tran l3_b find v(l3) at=330n
meas tran l2_b find v(l2) at=330n
meas tran l1_b find v(l1) at=330n
meas tran l0_b find v(l0) at=330n
meas tran x3_b find v(x3) at=330n
meas tran x2_b find v(x2) at=330n
meas tran x1_b find v(x1) at=330n
meas tran x0_b find v(x0) at=330n
* Decode at mid-supply: L as a code, X as a 4-bit word.
let h = 0.6
let l_0 = 16*(l4_0 gt h) + 8*(l3_0 gt h) + 4*(l2_0 gt h) + 2*(l1_0 gt h) + (l0_0 gt h)
let x_0 = 8*(x3_0 gt h) + 4*(x2_0 gt h) + 2*(x1_0 gt h) + (x0_0 gt h)
let l_a = 16*(l4_a gt h) + 8*(l3_a gt h) + 4*(l2_a gt h) + 2*(l1_a gt h) + (l0_a gt h)
let x_a = 8*(x3_a gt h) + 4*(x2_a gt h) + 2*(x1_a gt h) + (x0_a gt h)
let l_b = 16*(l4_b gt h) + 8*(l3_b gt h) + 4*(l2_b gt h) + 2*(l1_b gt h) + (l0_b gt h)
let x_b = 8*(x3_b gt h) + 4*(x2_b gt h) + 2*(x1_b gt h) + (x0_b gt h)
echo "before LE 1: L = $&l_0, X = $&x_0 (expected L = 0, X = 0)"
echo "after LE 1: L = $&l_a, X = $&x_a (expected L = 21, X = 15)"
echo "after LE 2: L = $&l_b, X = $&x_b (expected L = 10, X = 15)"
if l_0 eq 0 & x_0 eq 0 & l_a eq 21 & x_a eq 15 & l_b eq 10 & x_b eq 15
  echo "smoke: pass"
else
  echo "smoke: FAIL"
  quit 1
end
.endc
.end
