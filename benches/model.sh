#!/bin/sh
# Model bench: block simulations, the whole chain on transistors, and the model against it
set -e
export ROOT="$PWD" PYTHONPATH="$PWD"
python="$ROOT/.venv/bin/python"
cd "$SIGNOFF_DIR"

$python -m fogwend.blocks . --header "$SIGNOFF_HEADER" --netlist "$SIGNOFF_NETLIST" --root "$ROOT"

# the whole chain is the rf bench's deck, trimmed by its own bit search
{
  echo "* Fogwend model bench, whole chain"
  echo ".include \"$SIGNOFF_HEADER\""
  echo ".include \"$SIGNOFF_NETLIST\""
  tail -n +2 "$ROOT/benches/rf.sp"
} > chain.cir

# ngspice exits 0 after most errors, so its log is searched too
for deck in input stage1 interstage stage2 output chain; do
  ngspice -b "$deck.cir" > "$deck.log" 2>&1 || { cat "$deck.log"; exit 1; }
  if grep -E -q "^\s*(Error|ERROR|Fatal)\b|error:|Timestep too small|simulation\(s\) aborted|aborted due to error" "$deck.log"; then
    grep -E "^\s*(Error|ERROR|Fatal)\b|error:|Timestep too small|aborted" "$deck.log" | head -5
    exit 1
  fi
done

$python -m fogwend.model . --netlist "$SIGNOFF_NETLIST" --temp "$SIGNOFF_TEMP" \
  --models "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models"
