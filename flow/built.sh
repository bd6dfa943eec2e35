# Sourced by the benches that read fd_ctrl's one build (flow/build.sh, `make flow_build`):
# benches/flow.sh, benches/gate_level.sh, benches/leakage.sh. Needs $root (the project root).
# Sets flow_out (build/flow), flow_res (the flow's results folder), flow_rep, flow_log,
# flow_net (the routed netlist, fd_ctrl_final.v), flow_odb (6_final.odb) and
# flow_physical (physical_only.txt), and prints lines naming what the bench reads. Stops the
# bench when the build is missing or was made from other sources than those in the tree
# (benches/build_stamp.sh's sources.sha256): a bench never reads a stale or absent build.
flow_out=$root/build/flow
flow_res=$flow_out/orfs/results/ihp-sg13g2/fd_ctrl/base
flow_rep=$flow_out/orfs/reports/ihp-sg13g2/fd_ctrl/base
flow_log=$flow_out/orfs/logs/ihp-sg13g2/fd_ctrl/base
flow_net=$flow_out/fd_ctrl_final.v
flow_odb=$flow_res/6_final.odb
flow_physical=$flow_out/physical_only.txt
for f in "$flow_net" "$flow_odb" "$flow_physical"; do
    if [ ! -r "$f" ]; then
        echo "flow build: $f is missing: run 'make flow_build' (flow/build.sh) first" >&2
        exit 1
    fi
done
. "$root/benches/build_stamp.sh"
build_check "$flow_out" flow_build
echo "flow build: netlist $flow_net"
echo "flow build: database $flow_odb"
