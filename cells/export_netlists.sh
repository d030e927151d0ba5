#!/usr/bin/env bash
# Export cell netlists from xschem
#
# Writes cells/NAME/NAME.spice beside every cells/NAME/NAME.sch as a
# .subckt, using the xschem configuration that ships with the sky130A kit.
# With a folder argument, writes FOLDER/NAME/NAME.spice instead; cell names
# after the folder export those cells alone.
set -eu

# Locate the kit configuration and the cells directory
pdk_root="${PDK_ROOT:?PDK_ROOT must name the folder that holds sky130A}"
xschem_config="$pdk_root/sky130A/libs.tech/xschem/xschemrc"
cells_directory=$(cd "$(dirname "$0")" && pwd -P)
output_root=""
if [ $# -gt 0 ]; then
  mkdir -p "$1"
  output_root=$(cd "$1" && pwd -P)
  shift
fi

# Pick the schematics: every one, or those of the named cells
schematics=()
if [ $# -gt 0 ]; then
  for cell in "$@"; do
    if [ ! -f "$cells_directory/$cell/$cell.sch" ]; then
      echo "error: no schematic cells/$cell/$cell.sch" >&2
      exit 1
    fi
    schematics+=("$cells_directory/$cell/$cell.sch")
  done
else
  schematics=("$cells_directory"/*/*.sch)
fi

# Check the tools and the kit before starting
if ! command -v xschem >/dev/null 2>&1; then
  echo "error: xschem not found on PATH" >&2
  exit 1
fi
if [ ! -f "$xschem_config" ]; then
  echo "error: kit xschemrc not found: $xschem_config" >&2
  exit 1
fi

# Make the xschem user directory; without it xschem can exit 1 with no netlist
mkdir -p "$HOME/.xschem"

count=0
for schematic in "${schematics[@]}"; do
  # Skip the unexpanded pattern when there are no schematics
  [ -f "$schematic" ] || continue
  cell_directory=$(dirname "$schematic")
  cell=$(basename "$schematic" .sch)
  output_directory="$cell_directory"
  if [ -n "$output_root" ]; then
    output_directory="$output_root/$(basename "$cell_directory")"
    mkdir -p "$output_directory"
  fi
  netlist="$output_directory/$cell.spice"
  echo "Exporting $cell -> $netlist"

  # Remove the old netlist so a failed run cannot leave a stale one behind
  rm -f "$netlist"

  # Run xschem: -n netlist, -s SPICE, -q quit when done, -x no display;
  # top_is_subckt makes the top level a real .subckt instead of a commented one
  if ! log=$(cd "$cell_directory" && xschem --rcfile "$xschem_config" -n -s -q -x \
      --tcl 'set top_is_subckt 1' -o "$output_directory" -N "$cell.spice" \
      "$cell.sch" 2>&1); then
    echo "$log" >&2
    echo "error: xschem failed on $cell" >&2
    exit 1
  fi

  # Check that a netlist with the cell's .subckt line was written
  if [ ! -f "$netlist" ] || ! grep -q "^\.subckt $cell\( \|\$\)" "$netlist"; then
    echo "$log" >&2
    echo "error: $netlist lacks a .subckt $cell line" >&2
    exit 1
  fi

  # Check for symbols xschem could not find; it still exits 0 in that case
  if grep -q 'IS MISSING' "$netlist"; then
    grep 'IS MISSING' "$netlist" >&2
    echo "error: $netlist refers to missing symbols" >&2
    exit 1
  fi

  # Replace the absolute schematic path that xschem always writes on line 1
  # with the project-relative one, so the netlist does not depend on the checkout
  header=$(head -n 1 "$netlist")
  case "$header" in
    "** sch_path: "*"/$cell.sch") ;;
    *)
      echo "error: unexpected first line in $netlist: $header" >&2
      exit 1
      ;;
  esac
  relative="cells/$(basename "$cell_directory")/$cell.sch"
  { echo "** sch_path: $relative"; tail -n +2 "$netlist"; } > "$netlist.new"
  mv "$netlist.new" "$netlist"

  count=$((count + 1))
done

# Fail when there was nothing to export
if [ "$count" -eq 0 ]; then
  echo "error: no schematics found under $cells_directory" >&2
  exit 1
fi
echo "Exported $count netlists"
