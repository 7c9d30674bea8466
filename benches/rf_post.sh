#!/bin/sh
# Rollett figures at codes 0 and 31, noise figure of the trimmed amplifier
set -e
export PYTHONPATH="$PWD"
python=.venv/bin/python

for name in code0 code31; do
  $python -m fogwend.touchstone "$SIGNOFF_DIR/$name.dat" "$SIGNOFF_DIR/$name.s2p" --z0 50 100
done
$python -m fogwend.stability "$SIGNOFF_DIR/code0.s2p" "$SIGNOFF_DIR/code31.s2p" --fmin 1e9 --fmax 200e9

# ngspice ports are noiseless, so the data holds no source noise
$python -m fogwend.noise_figure "$SIGNOFF_DIR/trimmed.noise" --noiseless-source \
  --rs 50 --temp "$SIGNOFF_TEMP" --fmin 81e9 --fmax 86e9

# self-heating and the split between each stage's devices at the trimmed point
$python -m fogwend.operating_point "$SIGNOFF_DIR/trimmed_op.raw" \
  --stage ic1=xlna.xstage1:8 --stage ic2=xlna.xstage2:16
