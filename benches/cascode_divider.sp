* cascode_bias alone: VCAS against VDDH with VB at its biased value, switches on, not in standby
vddh vddh 0 {vddh}
vb vb 0 1.19
xdut vddh 0 vcas vb 0 0 cascode_bias

.control
set num_threads=1
op
let vcas_v = v(vcas)
let vcas_fraction = v(vcas) / v(vddh)
print vcas_v vcas_fraction
.endc

.end
