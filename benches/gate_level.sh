#!/usr/bin/env bash
# Gate-level bench (command, no corners): fd_ctrl's own self-checking bench (tb/fd_ctrl_tb.sv,
# every case of the RTL bench, the two-channel daisy chain included) on the routed block's
# netlist, with the delays of the routed design, in Icarus Verilog. It stands in for layout
# versus schematic of the logic, which the flow's `make lvs` does not give (benches/flow.sh).
#
# Netlist: fd_ctrl's one build (flow/build.sh, `make flow_build`: the OpenROAD flow from
# rtl/fd_ctrl.sv to its final stage), read through flow/built.sh, which stops the bench when the
# build is missing or was made from other sources and prints the files read. Its 6_final.v
# holds every cell of the routed block: logic, clock-tree buffers, input and output buffers,
# hold-repair delay cells. The flow writes it without its physical-only cells: the fillers
# (sg13g2_fill_1, _2), which have no pins but the supplies and no function in the kit's models.
# flow/build.sh checks that the final DEF holds nothing else that the netlist lacks, and lists
# the fillers it dropped.
#
# Delays: for each of the flow's two stdcell corners, slow (1.08 V, 125 C, capacitance x1.12)
# and fast (1.32 V, -40 C, x0.88), OpenROAD times the final database as benches/flow.sh does
# (flow/sta.tcl: that corner's Liberty alone, parasitics extracted afresh with the kit's
# OpenRCX rules, flow/fd_ctrl.sdc, propagated clocks) and writes an SDF (write_sdf: cell
# IOPATHs, conditional ones included, and INTERCONNECT delays). Icarus compiles the kit's
# stdcell models with their specify blocks (iverilog -gspecify -ginterconnect; the slow run
# takes the SDF's max values, -Tmax, the fast run its min values, -Tmin), and the bench
# annotates both channels with $sdf_annotate. What Icarus (13.0 here) does with that, as tried:
# - it applies the IOPATH and INTERCONNECT delays. Without -ginterconnect it skips every
#   INTERCONNECT line ("Could not find net. Did you run iverilog with '-ginterconnect'?");
#   without -T it finds no value in OpenSTA's (min::max) triples ("Chosen value not
#   defined"). OpenSTA writes the registers' RESET_B-to-Q delays as 0 unless its preset and
#   clear arcs are enabled, which this bench does;
# - it does not run timing checks: the models' $setuphold, $recrem and $width compile with
#   "Timing checks are not supported" (their delayed signals become copies of the plain
#   ones), and the SDF's TIMINGCHECK entries are skipped ("TIMINGCHECK not supported"), so
#   no notifier ever fires. Setup, hold, recovery and removal are the flow's static timing
#   (benches/flow.sh, both stdcell corners); here a violated check shows only if the delayed
#   value is wrong;
# - it drops the models' ifnone edge paths ("sorry: ifnone with an edge-sensitive path is not
#   supported"). Of the netlist's cells only sg13g2_xor2_1 has them, and its conditional
#   paths (other input 0, other input 1) cover every state; a netlist with any other such
#   cell stops the bench until that cell's delays are reviewed;
# - the kit's models keep 10 ps of time precision, so every delay is rounded to 10 ps (most
#   wire delays, a few ps, become 0).
# The bench checks L, X and t 2 ns after LE rises (tLX) and lets them move until then (T_MOVE);
# each run prints the longest LE-to-L/X/t delay it saw, and a run that saw none (no delay
# annotated) stops the bench.
#
# Prints "netlist: PATH (N kit cells)", each run's lines prefixed by its corner, then
# "failures = N" (the sum over both runs) and "cases = M" (the cases of one run; both runs
# must count the same). Exits non-zero when the flow, the timing, the compile or a
# simulation fails, when Icarus prints anything beyond the messages named above, or when the
# figures are missing; exits 0 when the bench ran, whatever it found (the failure count is the
# figure). Run from the project root. Output goes to $SIGNOFF_DIR, else build/gate_level. Two
# threads at most.
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
out=$(realpath -m "${SIGNOFF_DIR:-$root/build/gate_level}")
: "${FLOW_HOME:?FLOW_HOME is not set}" "${PDK_ROOT:?PDK_ROOT is not set}"
models=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
platform=$FLOW_HOME/platforms/ihp-sg13g2
rules=$PDK_ROOT/ihp-sg13g2/libs.tech/librelane/openrcx/IHP_rcx_patterns.rules
for f in "$models/sg13g2_udp.v" "$models/sg13g2_stdcell.v" "$rules" \
         "$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib" "$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib"; do
    [ -r "$f" ] || { echo "gate_level.sh: not found: $f" >&2; exit 1; }
done
mkdir -p "$out"

. "$root/flow/built.sh"
net=$flow_net
odb=$flow_odb
echo "netlist: $net ($(grep -cE '^[[:space:]]*sg13g2_[a-z0-9_]+[[:space:]]' "$net") kit cells)"
while read -r master count; do
    echo "netlist: $count $master dropped by the flow (physical only, no function)"
done <"$flow_physical"

# Kit cells whose ifnone edge paths Icarus drops, and which of them have been reviewed.
reviewed_ifnone="sg13g2_xor2_1"

# The netlist has no timescale of its own: give it the bench's.
printf '`timescale 1ns/1ps\n' >"$out/timescale.v"
# Annotation of both channels, and the longest LE-to-L/X/t delay seen (with rst_n high).
cat >"$out/fd_ctrl_sdf.sv" <<'EOV'
`timescale 1ns/1ps
module fd_ctrl_sdf;
  string   sdf;
  realtime t_le = -1.0, worst = 0.0;
  initial begin
    if (!$value$plusargs("sdf=%s", sdf)) $fatal(1, "fd_ctrl_sdf: no +sdf=FILE");
    $sdf_annotate(sdf, fd_ctrl_tb.ch1);
    $sdf_annotate(sdf, fd_ctrl_tb.ch2);
  end
  always @(posedge fd_ctrl_tb.le) t_le = $realtime;
  always @(fd_ctrl_tb.l1 or fd_ctrl_tb.x1 or fd_ctrl_tb.t1 or
           fd_ctrl_tb.l2 or fd_ctrl_tb.x2 or fd_ctrl_tb.t2)
    if (fd_ctrl_tb.rst_n === 1'b1 && t_le >= 0.0 && $realtime - t_le > worst)
      worst = $realtime - t_le;
  final $display("le_to_lx_worst_ns %0.3f", worst);
endmodule
EOV

total_failures=0
cases_seen=
for corner in slow fast; do
    case $corner in
        slow) lib=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib; scale=1.12; pick=max ;;
        fast) lib=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib; scale=0.88; pick=min ;;
    esac
    run=$out/$corner
    mkdir -p "$run"

    # The routed design's delays at this corner, timed as benches/flow.sh times it.
    # Preset and clear arcs on, or the SDF holds 0 for every RESET_B-to-Q delay.
    printf 'source %s\nsta::set_preset_clr_arcs_enabled 1\nwrite_sdf -divider . -digits 4 %s\n' \
        "$root/flow/sta.tcl" "$run/fd_ctrl.sdf" >"$run/sdf.tcl"
    FD_ODB=$odb FD_LIB=$lib FD_SDC=$root/flow/fd_ctrl.sdc FD_RULES=$rules FD_CSCALE=$scale \
    FD_SPEF=$run/fd_ctrl.spef \
        openroad -no_init -threads 2 -exit "$run/sdf.tcl" >"$run/sdf.log" 2>&1 || {
        tail -20 "$run/sdf.log" >&2
        echo "gate_level.sh: timing at $corner failed, see $run/sdf.log" >&2
        exit 1
    }
    grep -q '(INTERCONNECT ' "$run/fd_ctrl.sdf" && grep -q '(IOPATH ' "$run/fd_ctrl.sdf" ||
        { echo "gate_level.sh: $run/fd_ctrl.sdf holds no IOPATH or no INTERCONNECT delay" >&2; exit 1; }

    iverilog -g2012 -gspecify -ginterconnect -T"$pick" -Wall -Pfd_ctrl_tb.T_MOVE=2.0 \
        -s fd_ctrl_tb -s fd_ctrl_sdf -o "$run/fd_ctrl_gl.vvp" \
        "$models/sg13g2_udp.v" "$models/sg13g2_stdcell.v" "$out/timescale.v" "$net" \
        "$root/tb/fd_ctrl_tb.sv" "$out/fd_ctrl_sdf.sv" 2>"$run/compile.log" || {
        cat "$run/compile.log" >&2
        echo "gate_level.sh: compile failed ($corner)" >&2
        exit 1
    }
    # Compile messages: only those named in the header, each from the file it belongs to.
    other=$(grep -vE "^$models/sg13g2_stdcell\.v:[0-9]+: (sorry: ifnone with an edge-sensitive path is not supported\.|warning: Timing checks are not supported\.( Delayed reference and data signals become copies of the original reference and data signals\.)?|warning: implicit definition of wire 'n1'\.)$" "$run/compile.log" |
            grep -vxF -e "$net:1: warning: timescale for fd_ctrl inherited from another file." \
                      -e "$out/timescale.v:1: ...: The inherited timescale is here." || true)
    if [ -n "$other" ]; then
        printf '%s\n' "$other" >&2
        echo "gate_level.sh: unexpected compile messages ($corner), see $run/compile.log" >&2
        exit 1
    fi
    # The cells whose ifnone paths are dropped, against those the netlist uses.
    dropped=$(sed -nE "s|^$models/sg13g2_stdcell\.v:([0-9]+): sorry: ifnone.*|\1|p" "$run/compile.log" |
              awk -v f="$models/sg13g2_stdcell.v" 'BEGIN { while ((getline l < f) > 0) { n++; if (l ~ /^module /) { split(l, w, /[ (]/); m = w[2] } mod[n] = m } }
                                                  { print mod[$1] }' | sort -u)
    for cell in $dropped; do
        if grep -qE "^[[:space:]]*$cell[[:space:]]" "$net" && ! [[ " $reviewed_ifnone " == *" $cell "* ]]; then
            echo "gate_level.sh: the netlist uses $cell, whose ifnone paths Icarus drops: review its delays" >&2
            exit 1
        fi
    done

    rc=0
    vvp -n "$run/fd_ctrl_gl.vvp" "+sdf=$run/fd_ctrl.sdf" >"$run/sim.log" 2>&1 || rc=$?
    if [ "$rc" -ne 0 ]; then
        sed "s/^/$corner: /" "$run/sim.log"
        echo "gate_level.sh: simulation failed ($corner, exit $rc)" >&2
        exit 1
    fi
    # Run messages: the bench's own lines and the skipped timing checks, nothing else.
    skipped=$(grep -cE '^SDF WARNING: .*: TIMINGCHECK not supported\.$' "$run/sim.log" || true)
    other=$(grep -vE '^(SDF WARNING: .*: TIMINGCHECK not supported\.|FAIL .*|failures = [0-9]+|cases = [0-9]+|le_to_lx_worst_ns [0-9.]+)$' "$run/sim.log" || true)
    { grep -vE '^SDF WARNING: .*: TIMINGCHECK not supported\.$' "$run/sim.log" || true; } | sed "s/^/$corner: /"
    echo "$corner: SDF $run/fd_ctrl.sdf, $skipped TIMINGCHECK blocks skipped by Icarus"
    if [ -n "$other" ]; then
        printf '%s\n' "$other" | head -20 >&2
        echo "gate_level.sh: unexpected simulator messages ($corner), see $run/sim.log" >&2
        exit 1
    fi

    # Both figures once each, as integers, and a delay seen.
    f=$(grep -cE '^failures = [0-9]+$' "$run/sim.log" || true)
    c=$(grep -cE '^cases = [0-9]+$' "$run/sim.log" || true)
    if [ "$f" -ne 1 ] || [ "$c" -ne 1 ]; then
        echo "gate_level.sh: figure lines missing or repeated in the bench output ($corner)" >&2
        exit 1
    fi
    n_fail=$(sed -nE 's/^failures = ([0-9]+)$/\1/p' "$run/sim.log")
    n_case=$(sed -nE 's/^cases = ([0-9]+)$/\1/p' "$run/sim.log")
    if [ "$n_case" -eq 0 ]; then
        echo "gate_level.sh: no case ran ($corner)" >&2
        exit 1
    fi
    if [ -n "$cases_seen" ] && [ "$n_case" -ne "$cases_seen" ]; then
        echo "gate_level.sh: the runs counted different cases ($cases_seen, $n_case)" >&2
        exit 1
    fi
    cases_seen=$n_case
    worst=$(sed -nE 's/^le_to_lx_worst_ns ([0-9.]+)$/\1/p' "$run/sim.log")
    if [ -z "$worst" ] || ! awk -v w="$worst" 'BEGIN { exit !(w > 0) }'; then
        echo "gate_level.sh: no LE-to-L/X/t delay seen ($corner): the SDF was not applied" >&2
        exit 1
    fi
    total_failures=$((total_failures + n_fail))
done

echo "failures = $total_failures"
echo "cases = $cases_seen"
