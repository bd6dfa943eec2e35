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
#   core_at_deck TITLE INCLUDES    prints a deck's title and netlist: the includes, one fd_core
#                                  held at code={code} and trim={trim} (benches/fd_core_at.spice,
#                                  .param code and trim, 0 unless altered) between 50 ohm ports
#                                  rfa (1) and rfb (2), and .options keepopinfo, so that the
#                                  bodies are read at each .sp's own operating point
#   nodeset, bodies, bodymax, cellbodies, attennodeset, attenbodies, chainbodies: the body
#                                  reads (R3-3), below
core_includes() {
    local f
    printf '.include %s\n' "$1" "$2"
    for f in fd_coil fd_clc fd_lines fd_spdt fd_dpdt fd_atten fd_wire fd_core; do
        printf '.include %s\n' "$root/ip/$f.spice"
    done
}

core_at_deck() {
    cat <<EOD
$1
$2
.include $root/benches/fd_core_at.spice
.param code=0 trim=0
Vdd vdd 0 {vdd}
Vss vss 0 0
XDUT rfa rfb vdd vss fd_core_at code={code} trim={trim}
V1 rfa 0 dc 0 ac 1 portnum 1 z0 50
V2 rfb 0 dc 0 ac 0 portnum 2 z0 50
.options keepopinfo
EOD
}

spice() {
    local deck=$1 log=${1%.sp}.log
    (cd "$dir" && ngspice -b "$deck" >"$log" 2>&1) || {
        tail -20 "$dir/$log" >&2; echo "$bench: ngspice failed on $deck" >&2; exit 1; }
    if grep -qiE '^(error|.*fatal)|timestep too small|singular matrix|simulation\(s\) aborted|no such vector|no such command|unable to open' "$dir/$log"; then
        grep -iE '^(error|.*fatal)|timestep too small|singular matrix|simulation\(s\) aborted|no such vector|no such command|unable to open' "$dir/$log" | head -5 >&2
        echo "$bench: ngspice reported an error in $deck" >&2; exit 1
    fi
}

# Bodies (R3-3). Alone, a DPDT block at ss_cold settled on a false operating point with its deep
# n-wells near +8 V and its bodies near -0.9 V (docs/failures.md 20; on the redrawn cells the
# same happens at ff_cold), so the block decks give Newton a start, deep n-wells at vdd and
# bodies at 0 V (.nodeset: a first guess, not a constraint), and every deck with switch cells
# writes the largest |body voltage| (mV) at each state's operating point as body_dev_mv. The
# attenuator cell's five devices have their own names (bs1 bs2 bh0 bh1 bh2, deep n-wells nws1
# ... nwh2: attennodeset, attenbodies).
nodeset() {  # nodeset INSTANCE NBODY BODYNAME: .nodeset of one cell's deep n-wells and bodies
  local x=$1 n=$2 b=$3 k out=".nodeset"
  for ((k = 0; k < n; k++)); do out+=" v($x.nw$k)={vdd} v($x.$b$k)=0"; done
  echo "$out"
}
bodies() {  # bodies NODE...: control lines, an op, then bodymax NODE...
  echo "op"
  bodymax "$@"
}
bodymax() {  # bodymax NODE...: control lines raising bdev to the largest |v| (mV) of the nodes in
             # the current plot (an op's, or with .options keepopinfo the op plot of an .ac or .sp)
  echo "foreach node $*"
  echo '  let vb = abs(1e3*v($node))'
  echo '  let bdev = (bdev + vb + abs(bdev - vb))/2'
  echo "end"
}
cellbodies() {  # cellbodies INSTANCE NBODY BODYNAME: the node names of one cell's bodies
  local x=$1 n=$2 b=$3 k out=""
  for ((k = 0; k < n; k++)); do out+=" $x.$b$k"; done
  echo "$out"
}
attennodeset() {  # attennodeset INSTANCE: .nodeset of the attenuator cell's deep n-wells and bodies
  local x=$1 d out=".nodeset"
  for d in s1 s2 h0 h1 h2; do out+=" v($x.nw$d)={vdd} v($x.b$d)=0"; done
  echo "$out"
}
attenbodies() {  # attenbodies INSTANCE: the node names of the attenuator cell's five bodies
  local x=$1 d out=""
  for d in s1 s2 h0 h1 h2; do out+=" $x.b$d"; done
  echo "$out"
}
chainbodies() {  # chainbodies PREFIX: the 45 body nodes of one fd_core instance (PREFIX: its path)
  local p=$1 i
  cellbodies "$p.xsin.xsw" 4 b
  cellbodies "$p.xsout.xsw" 4 b
  for i in 0 1 2 3; do cellbodies "$p.xp$i.xsw" 8 bb; done
  attenbodies "$p.xat.xsw"
}
