FaithfulDelay idle lanes: the path through an idle delay lane (design review DR5)
* An idle lane is grounded at both ends by the shunts of the switch blocks around it; the
* 16-unit lane then rings near 10 GHz. Whatever leaks through the off series devices into it
* and back out must stay 40 dB below the main path. Two copies of a section, the same but for
* the idle lane: with it, and with its two block ports left open (no lane). The path through
* the idle lane is the difference of their S21; printed relative to the main path, worst over
* 5-18 GHz, for section 4 (16 units, DPDT3 to SPDT out) and section 3 (8 units, DPDT2 to
* DPDT3), both in the state of code 0 (signal on the reference lanes, the delay lanes idle):
*   idle16_db, idle16_worst_ghz, idle8_db, idle8_worst_ghz
* Each section carries its floorplan wires as fd_core does (R3-4): the reference lane is a
* 120 um fd_wire, the idle lane 20 um, half the units, an 80 um turn, the other half, 20 um.
.include ../ip/fd_coil.spice
.include ../ip/fd_clc.spice
.include ../ip/fd_lines.spice
.include ../ip/fd_wire.spice
.include ../ip/fd_spdt.spice
.include ../ip/fd_dpdt.spice
Vdd vdd 0 {vdd}
Vss vss 0 0
Vlo lo 0 0
* section 4 with its idle 16-unit lane: DPDT3 (la = L3 = 0, lb = L4 = 0, x = 0), SPDT out (sel = 0)
XPA a0 a1 ar ad lo lo lo vdd vss fd_dpdt
XWAR ar arb fd_wire len=120
XWAA ad ada fd_wire len=20
XLAa ada adt fd_line8
XWAT adt adu fd_wire len=80
XLAb adu adb fd_line8
XWAB adb ae fd_wire len=20
XOA oa arb ae lo vdd vss fd_spdt
* the same without the lane
XPB b0 b1 br bd lo lo lo vdd vss fd_dpdt
XWBR br brb fd_wire len=120
XOB ob brb be lo vdd vss fd_spdt
* section 3 with its idle 8-unit lane: DPDT2 (0, 0, 0) to DPDT3 (0, 0, 0)
XQA c0 c1 cr cd lo lo lo vdd vss fd_dpdt
XWCR cr crb fd_wire len=120
XWCA cd cda fd_wire len=20
XMAa cda cdt fd_line4
XWCT cdt cdu fd_wire len=80
XMAb cdu cdb fd_line4
XWCB cdb ce fd_wire len=20
XRA crb ce oc oc1 lo lo lo vdd vss fd_dpdt
XQB d0 d1 dr dd lo lo lo vdd vss fd_dpdt
XWDR dr drb fd_wire len=120
XRB drb de od od1 lo lo lo vdd vss fd_dpdt
* 50 ohm source (1 V EMF) and loads; idle input and output ports loaded by 50 ohm
Va sa 0 dc 0 ac 1
Vb sb 0 dc 0 ac 1
Vc sc 0 dc 0 ac 1
Vd sd 0 dc 0 ac 1
Rsa sa a0 50
Rsb sb b0 50
Rsc sc c0 50
Rsd sd d0 50
Ra1 a1 0 50
Rb1 b1 0 50
Rc1 c1 0 50
Rd1 d1 0 50
Roa oa 0 50
Rob ob 0 50
Roc oc 0 50
Rod od 0 50
Rc2 oc1 0 50
Rd2 od1 0 50
.control
ac lin 131 5e9 18e9
let p16 = db(abs(v(oa) - v(ob))/abs(v(ob)))
let p8 = db(abs(v(oc) - v(od))/abs(v(od)))
let idle16_db = vecmax(p16)
let idle8_db = vecmax(p8)
let f = real(frequency)
let idle16_worst_ghz = 0
let idle8_worst_ghz = 0
let k = 0
while k < length(f)
  if p16[k] eq idle16_db
    let idle16_worst_ghz = f[k]/1e9
  end
  if p8[k] eq idle8_db
    let idle8_worst_ghz = f[k]/1e9
  end
  let k = k + 1
end
echo "idle16_db = $&idle16_db"
echo "idle16_worst_ghz = $&idle16_worst_ghz"
echo "idle8_db = $&idle8_db"
echo "idle8_worst_ghz = $&idle8_worst_ghz"
.endc
