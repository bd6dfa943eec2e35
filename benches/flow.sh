#!/usr/bin/env bash
# Flow bench (command, no corners): the checks of fd_ctrl's routed, filled layout, built once
# by the OpenROAD flow scripts on IHP SG13G2 (flow/build.sh, `make flow_build`, from the RTL with
# flow/config.mk and flow/fd_ctrl.sdc; read through flow/built.sh, which stops the bench when the
# build is missing or stale and names what it reads). Prints, as "name = number":
#   setup_slack_slow_ns, hold_slack_slow_ns, setup_slack_fast_ns, hold_slack_fast_ns
#       worst slack over every path group (recovery and removal included), one OpenROAD session
#       a corner with that corner's stdcell Liberty alone (slow 1.08 V 125 C, fast 1.32 V
#       -40 C), parasitics extracted afresh from the final database with the kit's OpenRCX
#       rules and scaled 1.12 (slow) and 0.88 (fast), the committed SDC read (flow/sta.tcl);
#   sdc_warnings, electrical_violations
#       check_setup's warnings (unconstrained endpoints, unclocked registers, loops) and the
#       slew, capacitance and fanout violations, the larger and the sum over both corners;
#   drc_violations      the flow's KLayout deck (sg13g2_minimal) on the final GDS, every rule
#                       but the density and fill-coverage ones;
#   density_violations  those density and coverage rules (global densities, 800 x 800 um
#                       windows), which the chip meets with its fill, not a 110 um block
#                       (printed, for the integrator; the flow adds no Activ or GatPoly fill);
#   route_drc_violations the detailed router's count after its last iteration;
#   antenna_violations  nets that break the antenna rules (check_antennas on the final layout);
#   cells               instances other than fill and tap cells.
# Each figure comes from a report or log line that must be there; a missing or unparsed one,
# or a failed step, exits non-zero.
# Layout versus schematic of the logic is left to the gate-level bench (benches/gate_level.sh,
# the flow's routed netlist under fd_ctrl's own bench, with its delays): the flow's `make lvs` fails as
# installed. The platform leaves KLAYOUT_LVS_FILE unset, so the target writes "LVS not
# supported on this platform" and compares nothing; pointed at the platform's lvs/sg13g2.lvs,
# KLayout stops at once ("'source': No layout loaded").
# Runs in $SIGNOFF_DIR, else build/flow_checks. Two threads at most. Run from the project root.
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
out=$(realpath -m "${SIGNOFF_DIR:-$root/build/flow_checks}")
: "${FLOW_HOME:?FLOW_HOME is not set}" "${PDK_ROOT:?PDK_ROOT is not set}"
platform=$FLOW_HOME/platforms/ihp-sg13g2
rules=$PDK_ROOT/ihp-sg13g2/libs.tech/librelane/openrcx/IHP_rcx_patterns.rules
for f in "$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib" "$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib" "$rules"; do
    [ -r "$f" ] || { echo "flow.sh: not found: $f" >&2; exit 1; }
done
mkdir -p "$out"

# The one build: final layout and GDS, and the KLayout DRC of the GDS.
. "$root/flow/built.sh"
res=$flow_res
rep=$flow_rep
log=$flow_log
for f in "$res/6_final.odb" "$res/6_final.gds" "$rep/6_drc.lyrdb" "$log/5_2_route.log"; do
    [ -s "$f" ] || { echo "flow.sh: the flow build holds no $f" >&2; exit 1; }
done

# Timing, one corner a session.
for corner in slow fast; do
    case $corner in
        slow) lib=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib; scale=1.12 ;;
        fast) lib=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib; scale=0.88 ;;
    esac
    FD_ODB=$res/6_final.odb FD_LIB=$lib FD_SDC=$root/flow/fd_ctrl.sdc FD_RULES=$rules \
    FD_CSCALE=$scale FD_SPEF=$out/$corner.spef \
        openroad -no_init -threads 2 -exit "$root/flow/sta.tcl" >"$out/sta_$corner.log" 2>&1 || {
        tail -20 "$out/sta_$corner.log" >&2
        echo "flow.sh: timing at $corner failed, see $out/sta_$corner.log" >&2
        exit 1
    }
done

# Antennas and cells.
FD_ODB=$res/6_final.odb FD_REPORT=$out/antenna.rpt \
    openroad -no_init -threads 2 -exit "$root/flow/checks.tcl" >"$out/checks.log" 2>&1 || {
    tail -20 "$out/checks.log" >&2
    echo "flow.sh: antenna check failed, see $out/checks.log" >&2
    exit 1
}

python3 - "$out" "$rep/6_drc.lyrdb" "$log/5_2_route.log" <<'EOP'
import re
import sys
import xml.etree.ElementTree as ET

out, lyrdb, route_log = sys.argv[1:]


def fail(message):
    sys.exit(f"flow.sh: {message}")


def one(path, pattern, what):
    """The number that pattern captures on exactly one line of the file."""
    found = re.findall(pattern, open(path).read(), re.M)
    if len(found) != 1:
        fail(f"{what}: expected one line matching {pattern!r} in {path}, found {len(found)}")
    return found[0]


num = r"(-?\d+(?:\.\d+)?)"
figures = {}
warnings, electrical = [], []
for corner in ("slow", "fast"):
    log = f"{out}/sta_{corner}.log"
    for kind in ("setup", "hold"):
        slack = float(one(log, rf"^fd_{kind}_slack_ns {num}$", f"{kind} slack at {corner}"))
        if abs(slack) > 1e3:
            fail(f"{kind} slack at {corner} is {slack:g} ns: no path was timed")
        figures[f"{kind}_slack_{corner}_ns"] = slack
    warnings.append(int(one(log, r"^fd_sdc_warnings (\d+)$", f"SDC warnings at {corner}")))
    electrical.append(int(one(log, r"^fd_electrical (\d+)$", f"electrical violations at {corner}")))
figures["sdc_warnings"] = max(warnings)
figures["electrical_violations"] = sum(electrical)

# KLayout's report: every item names its category; a category's description says whether
# it is a density or fill-coverage rule.
try:
    tree = ET.parse(lyrdb).getroot()
except (ET.ParseError, OSError) as error:
    fail(f"cannot read the DRC report {lyrdb}: {error}")
if tree.tag != "report-database" or tree.find("items") is None:
    fail(f"{lyrdb} is no KLayout report database")
described = {}
for category in tree.iter("category"):
    name, description = category.findtext("name"), category.findtext("description") or ""
    if name:
        described[name.strip("'")] = description
drc = density = 0
for item in tree.find("items").findall("item"):
    name = (item.findtext("category") or "").strip("'")
    if name not in described:
        fail(f"DRC item of unknown category {name!r} in {lyrdb}")
    if re.search(r"density|coverage", described[name], re.I):
        density += 1
    else:
        drc += 1
if not described:
    fail(f"no rule categories in {lyrdb}")
figures["drc_violations"] = drc
figures["density_violations"] = density

# The detailed router's last count.
counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$", open(route_log).read(), re.M)
if not counts:
    fail(f"no violation count in {route_log}")
figures["route_drc_violations"] = int(counts[-1])

checks = f"{out}/checks.log"
figures["antenna_violations"] = int(one(checks, r"^\[INFO ANT-0002\] Found (\d+) net violations\.$", "antenna nets"))
figures["cells"] = int(one(checks, r"^fd_cells (\d+)$", "cell count"))
if figures["cells"] == 0:
    fail("the final layout holds no cell")

for name, value in figures.items():
    print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
EOP
