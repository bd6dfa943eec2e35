fd_ctrl in d_cosim: smoke deck, loads trim 6 with code 21, then trim 3 with code 10
* Run:  bash benches/dcosim/build.sh OUTDIR
*       FD_COSIM_DIR=OUTDIR ngspice -b benches/dcosim/smoke.sp
* from any folder: ngspice expands $FD_COSIM_DIR in the .include below, and
* the generated file holds the absolute path of the compiled RTL.
* Prints the analog levels of L, X and T before LE 1 and after each LE, the
* codes they decode to, and "smoke: pass", or "smoke: FAIL" with exit code 1.

.include $FD_COSIM_DIR/fd_ctrl_cosim.inc

.param vdd=1.2
vdd vdd 0 {vdd}

* Stimulus at 50 MHz SCLK, 50 ps edges. Reset low until 10 ns.
* Eight bits a frame, MSB first: T2 T1 T0 D4 D3 D2 D1 D0.
* Frame 1 (trim 6, code 21: 110 10101): SDI set at 20 + 20k ns, SCLK rises at
* 25 + 20k ns (k = 0..7); LE rises at 190 ns, 25 ns after the last SCLK edge.
* Frame 2 (trim 3, code 10: 011 01010): the same from 260 ns; LE rises at 430 ns.
* Each pair of neighbouring bits from T2 to D4 differs in one frame at least, and
* neither trim reads the same reversed, so two neighbouring bits swapped, a frame
* read one place off or the t vector's order reversed shows.
vrst  rst_n 0 pwl(0 0 9.975n 0 10.025n {vdd})
vsclk sclk 0 pwl(0 0
+  24.975n 0  25.025n {vdd}  34.975n {vdd}  35.025n 0
+  44.975n 0  45.025n {vdd}  54.975n {vdd}  55.025n 0
+  64.975n 0  65.025n {vdd}  74.975n {vdd}  75.025n 0
+  84.975n 0  85.025n {vdd}  94.975n {vdd}  95.025n 0
+ 104.975n 0 105.025n {vdd} 114.975n {vdd} 115.025n 0
+ 124.975n 0 125.025n {vdd} 134.975n {vdd} 135.025n 0
+ 144.975n 0 145.025n {vdd} 154.975n {vdd} 155.025n 0
+ 164.975n 0 165.025n {vdd} 174.975n {vdd} 175.025n 0
+ 264.975n 0 265.025n {vdd} 274.975n {vdd} 275.025n 0
+ 284.975n 0 285.025n {vdd} 294.975n {vdd} 295.025n 0
+ 304.975n 0 305.025n {vdd} 314.975n {vdd} 315.025n 0
+ 324.975n 0 325.025n {vdd} 334.975n {vdd} 335.025n 0
+ 344.975n 0 345.025n {vdd} 354.975n {vdd} 355.025n 0
+ 364.975n 0 365.025n {vdd} 374.975n {vdd} 375.025n 0
+ 384.975n 0 385.025n {vdd} 394.975n {vdd} 395.025n 0
+ 404.975n 0 405.025n {vdd} 414.975n {vdd} 415.025n 0)
vsdi  sdi 0 pwl(0 0
+ 19.975n 0  20.025n {vdd}  59.975n {vdd}  60.025n 0  79.975n 0  80.025n {vdd}
+ 99.975n {vdd}  100.025n 0  119.975n 0  120.025n {vdd}  139.975n {vdd}  140.025n 0
+ 159.975n 0  160.025n {vdd}  259.975n {vdd}  260.025n 0  279.975n 0  280.025n {vdd}
+ 319.975n {vdd}  320.025n 0  339.975n 0  340.025n {vdd}  359.975n {vdd}  360.025n 0
+ 379.975n 0  380.025n {vdd}  399.975n {vdd}  400.025n 0)
vle   le 0 pwl(0 0
+ 189.975n 0 190.025n {vdd} 209.975n {vdd} 210.025n 0
+ 429.975n 0 430.025n {vdd} 449.975n {vdd} 450.025n 0)

* Analog to digital at mid-supply, 50 ps bridge delays (XSPICE default 1 ns).
ain [sclk sdi le rst_n] [d_sclk d_sdi d_le d_rst_n] fd_in
.model fd_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
+ rise_delay=50p fall_delay=50p

* The logic: inputs, then outputs, vectors MSB first.
afd [d_sclk d_sdi d_le d_rst_n]
+   [d_sdo d_l4 d_l3 d_l2 d_l1 d_l0 d_x3 d_x2 d_x1 d_x0 d_t2 d_t1 d_t0] fd_ctrl_cosim

* Digital to analog at 0 V and vdd, 50 ps edges (XSPICE default 1 ns).
aout [d_sdo d_l4 d_l3 d_l2 d_l1 d_l0 d_x3 d_x2 d_x1 d_x0 d_t2 d_t1 d_t0]
+    [sdo l4 l3 l2 l1 l0 x3 x2 x1 x0 t2 t1 t0] fd_out
.model fd_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ t_rise=50p t_fall=50p

.control
set num_threads=1
save l4 l3 l2 l1 l0 x3 x2 x1 x0 t2 t1 t0 sdo
tran 10p 470n
* Before LE 1 (180 ns: frame 1 shifted in, outputs still at reset), then
* after each LE (200 ns: trim 6, code 21; 440 ns: trim 3, code 10).
meas tran l4_0 find v(l4) at=180n
meas tran l3_0 find v(l3) at=180n
meas tran l2_0 find v(l2) at=180n
meas tran l1_0 find v(l1) at=180n
meas tran l0_0 find v(l0) at=180n
meas tran x3_0 find v(x3) at=180n
meas tran x2_0 find v(x2) at=180n
meas tran x1_0 find v(x1) at=180n
meas tran x0_0 find v(x0) at=180n
meas tran t2_0 find v(t2) at=180n
meas tran t1_0 find v(t1) at=180n
meas tran t0_0 find v(t0) at=180n
meas tran l4_a find v(l4) at=200n
meas tran l3_a find v(l3) at=200n
meas tran l2_a find v(l2) at=200n
meas tran l1_a find v(l1) at=200n
meas tran l0_a find v(l0) at=200n
meas tran x3_a find v(x3) at=200n
meas tran x2_a find v(x2) at=200n
meas tran x1_a find v(x1) at=200n
meas tran x0_a find v(x0) at=200n
meas tran t2_a find v(t2) at=200n
meas tran t1_a find v(t1) at=200n
meas tran t0_a find v(t0) at=200n
meas tran l4_b find v(l4) at=440n
meas tran l3_b find v(l3) at=440n
meas tran l2_b find v(l2) at=440n
meas tran l1_b find v(l1) at=440n
meas tran l0_b find v(l0) at=440n
meas tran x3_b find v(x3) at=440n
meas tran x2_b find v(x2) at=440n
meas tran x1_b find v(x1) at=440n
meas tran x0_b find v(x0) at=440n
meas tran t2_b find v(t2) at=440n
meas tran t1_b find v(t1) at=440n
meas tran t0_b find v(t0) at=440n
* Decode at mid-supply: L as a code, X as a 4-bit word, T as a trim code.
let h = 0.6
let l_0 = 16*(l4_0 gt h) + 8*(l3_0 gt h) + 4*(l2_0 gt h) + 2*(l1_0 gt h) + (l0_0 gt h)
let x_0 = 8*(x3_0 gt h) + 4*(x2_0 gt h) + 2*(x1_0 gt h) + (x0_0 gt h)
let t_0 = 4*(t2_0 gt h) + 2*(t1_0 gt h) + (t0_0 gt h)
let l_a = 16*(l4_a gt h) + 8*(l3_a gt h) + 4*(l2_a gt h) + 2*(l1_a gt h) + (l0_a gt h)
let x_a = 8*(x3_a gt h) + 4*(x2_a gt h) + 2*(x1_a gt h) + (x0_a gt h)
let t_a = 4*(t2_a gt h) + 2*(t1_a gt h) + (t0_a gt h)
let l_b = 16*(l4_b gt h) + 8*(l3_b gt h) + 4*(l2_b gt h) + 2*(l1_b gt h) + (l0_b gt h)
let x_b = 8*(x3_b gt h) + 4*(x2_b gt h) + 2*(x1_b gt h) + (x0_b gt h)
let t_b = 4*(t2_b gt h) + 2*(t1_b gt h) + (t0_b gt h)
echo "before LE 1: L = $&l_0, X = $&x_0, T = $&t_0 (expected L = 0, X = 0, T = 0)"
echo "after LE 1: L = $&l_a, X = $&x_a, T = $&t_a (expected L = 21, X = 15, T = 6)"
echo "after LE 2: L = $&l_b, X = $&x_b, T = $&t_b (expected L = 10, X = 15, T = 3)"
if l_0 eq 0 & x_0 eq 0 & t_0 eq 0 & l_a eq 21 & x_a eq 15 & t_a eq 6 & l_b eq 10 & x_b eq 15 & t_b eq 3
  echo "smoke: pass"
else
  echo "smoke: FAIL"
  quit 1
end
.endc
.end
