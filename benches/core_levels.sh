# Sourced by the command benches that simulate the chain (benches/wholechip.sh, supply.sh,
# model_blocks.sh). Needs $root, the project root.
#   core_includes NETLIST HEADER   prints the .include lines of such a deck: the drawn leaves'
#                                  netlist first (DR9: no file above the leaves includes a leaf,
#                                  so this definition is the one ngspice keeps), signoff's header
#                                  (models, vdd, temperature), then the levels above the leaves
core_includes() {
    local f
    printf '.include %s\n' "$1" "$2"
    for f in fd_coil fd_clc fd_lines fd_spdt fd_dpdt fd_atten fd_wire fd_core; do
        printf '.include %s\n' "$root/ip/$f.spice"
    done
}
