# Sourced by the command benches that simulate the chain (benches/switching.sh, supply.sh,
# trim.sh, model_blocks.sh). Needs $root, the project root; spice needs $dir (the run folder)
# and $bench (the bench's name, for messages).
#   core_includes NETLIST HEADER   prints the .include lines of such a deck: the drawn leaves'
#                                  netlist first (DR9: no file above the leaves includes a leaf,
#                                  so this definition is the one ngspice keeps), signoff's header
#                                  (models, vdd, temperature), then the levels above the leaves
#   spice DECK                     runs DECK (a file in $dir) in $dir, its log DECK less .sp plus
#                                  .log; fails (exit 1) when ngspice fails or its log reports an
#                                  error, a time step too small or a singular matrix
core_includes() {
    local f
    printf '.include %s\n' "$1" "$2"
    for f in fd_coil fd_clc fd_lines fd_spdt fd_dpdt fd_atten fd_wire fd_core; do
        printf '.include %s\n' "$root/ip/$f.spice"
    done
}

spice() {
    local deck=$1 log=${1%.sp}.log
    (cd "$dir" && ngspice -b "$deck" >"$log" 2>&1) || {
        tail -20 "$dir/$log" >&2; echo "$bench: ngspice failed on $deck" >&2; exit 1; }
    if grep -qiE '^(error|.*fatal)|timestep too small|singular matrix|simulation\(s\) aborted|no such vector|unable to open' "$dir/$log"; then
        grep -iE '^(error|.*fatal)|timestep too small|singular matrix|simulation\(s\) aborted|no such vector|unable to open' "$dir/$log" | head -5 >&2
        echo "$bench: ngspice reported an error in $deck" >&2; exit 1
    fi
}
