#!/usr/bin/env bash
# Views that the flow needs for each library cell
set -u
missing=0
for cell in "$@"; do
  for file in "lef/$cell.lef" "build/gds/$cell.gds"; do
    if [[ ! -s $file ]]; then
      echo "block: missing $file, the view of $cell that the flow needs" >&2
      missing=1
    fi
  done
done
for file in lib/lullgate_tt_1p20V_25C.lib lib/lullgate_ss_1p08V_125C.lib; do
  if [[ ! -s $file ]]; then
    echo "block: missing $file, the Liberty that the flow needs" >&2
    missing=1
  elif ! grep -q "cell ($1)" "$file"; then
    echo "block: $file has no cell $1" >&2
    missing=1
  fi
done
if (( missing )); then
  exit 1
fi
echo "block: views of $* are present"
