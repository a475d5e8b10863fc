#!/bin/sh
# Schematic picture
set -eu

cell=${1:-exccii}
cd "$(dirname "$0")/.."
root=$PWD
: "${PDK_ROOT:=/opt/pdk}"
PDK=ihp-sg13g2
export PDK_ROOT PDK

home="$root/build/xschem_home"
image="$root/build/${cell}_schematic.png"
log="$root/build/${cell}_schematic.log"
target="$root/doc/${cell}_schematic.png"

# check the tools
for tool in xschem xvfb-run; do
  if ! command -v "$tool" >/dev/null; then
    echo "$tool not found (xvfb-run comes with the Debian packages xvfb and xauth)" >&2
    exit 1
  fi
done
test -f "xschem/$cell.sch" || { echo "no schematic xschem/$cell.sch" >&2; exit 1; }

mkdir -p "$home/.xschem"
rm -f "$image"
echo "printing xschem/$cell.sch"

# print on a virtual display
# PNG export draws through X, and xschem waits on a dialog when its rc file fails, hence the timeout.
# The size fits the tall exccii sheet at about 0.8 pixel per unit, so the 0.2 size notes stay readable.
cd xschem
HOME="$home" timeout 300 xvfb-run -a -s "-screen 0 1280x1024x24" \
  xschem --rcfile xschemrc -r -q --tcl 'set undo_type memory' \
  --command "set dark_colorscheme 0; xschem build_colors; \
    xschem print png {$image} 2400 3900; xschem exit closewindow force" \
  "$cell.sch" </dev/null >"$log" 2>&1 || true
cd "$root"

if ! test -s "$image"; then
  echo "xschem wrote no picture, see $log" >&2
  tail -n 20 "$log" >&2
  exit 1
fi

# reduce to a 16-colour palette and move into doc
python3 -c "import sys; from PIL import Image; Image.open(sys.argv[1]).convert('RGB').quantize(colors=16).save(sys.argv[2], optimize=True)" "$image" "$target"
rm -f "$image"
echo "wrote doc/${cell}_schematic.png, $(($(wc -c <"$target") / 1024)) kB"
