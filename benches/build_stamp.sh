# Sourced by the scripts that build a product once before the sign-off runs (flow/build.sh,
# model/build.sh) and by the benches that read it (flow/built.sh, benches/switching.sh, benches/model_trim.sh).
# Needs $root, the project root.
#   build_stamp DIR FILE...   writes DIR/sources.sha256: the files the build read, by their path
#                             from the project root
#   build_check DIR TARGET    stops the caller when DIR/sources.sha256 is missing or a file it
#                             names has changed since (the build is stale: `make TARGET`), and
#                             prints what was checked
build_stamp() {
    local dir=$1
    shift
    (cd "$root" && sha256sum "$@") >"$dir/sources.sha256"
}

build_check() {
    local dir=$1 target=$2
    if [ ! -r "$dir/sources.sha256" ]; then
        echo "build: $dir/sources.sha256 is missing: run 'make $target' first" >&2
        exit 1
    fi
    if ! (cd "$root" && sha256sum --quiet -c "$dir/sources.sha256") >&2; then
        echo "build: $dir was built from other sources than the tree's: run 'make $target' again" >&2
        exit 1
    fi
    echo "build: $dir, built from $(awk '{ printf "%s%s", sep, $2; sep = ", " }' "$dir/sources.sha256") as they are now"
}
