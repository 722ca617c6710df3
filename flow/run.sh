#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}/orfs
cores=${NUM_CORES:-2}
if [ "$cores" -gt 2 ]; then
    cores=2
fi
mkdir -p "$work"
work=$(cd "$work" && pwd)

# ROUTING TRACKS
# The platform's tracks miss the cell grid, so Metal1 to Metal5 get the site pitch (0.48 um) in x
# and 0.42 um in y, a ninth of the row height.
cat > "$work/tracks.tcl" <<'EOF'
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    make_tracks $layer -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
EOF

cd "$work"
exec make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" \
    MAKE_TRACKS="$work/tracks.tcl" \
    NUM_CORES="$cores" \
    finish
