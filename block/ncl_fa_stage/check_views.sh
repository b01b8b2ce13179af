#!/usr/bin/env bash
# Views that the flow needs for each library cell
set -u

if [[ $# -eq 0 ]]; then
  echo "usage: check_views.sh CELL..." >&2
  exit 2
fi

# Check the LEF and GDS of each cell
missing=0
for cell in "$@"; do
  if [[ ! $cell =~ ^[A-Za-z0-9_]+$ ]]; then
    echo "block: '$cell' is not a cell name" >&2
    exit 2
  fi
  for file in "lef/$cell.lef" "build/gds/$cell.gds"; do
    if [[ ! -s $file ]]; then
      echo "block: missing $file, the view of $cell that the flow needs" >&2
      missing=1
    fi
  done
done

# Check that each Liberty file has every cell
for file in lib/lullgate_tt_1p20V_25C.lib lib/lullgate_ss_1p08V_125C.lib; do
  if [[ ! -s $file ]]; then
    echo "block: missing $file, the Liberty that the flow needs" >&2
    missing=1
    continue
  fi
  for cell in "$@"; do
    if ! grep -Eq "^[[:space:]]*cell[[:space:]]*\(\"?$cell\"?\)" "$file"; then
      echo "block: $file has no cell $cell" >&2
      missing=1
    fi
  done
done

if (( missing )); then
  exit 1
fi
echo "block: views of $* are present"
