* Fogwend common-mode stability: driving-point admittance at both stages' bases, codes 0 and 31
.include $ROOT/benches/lna_fixture.spice
.options method=gear reltol=1e-4

* terminations
rin rfin 0 50
rout rfoutp rfoutn 100

* common-mode probes at both stages' bases and the stage-2 collectors, driven one plane at a time
i1p 0 xlna.b1p dc 0 ac 0
i1n 0 xlna.b1n dc 0 ac 0
i2p 0 xlna.b2p dc 0 ac 0
i2n 0 xlna.b2n dc 0 ac 0
i3p 0 xlna.c2p dc 0 ac 0
i3n 0 xlna.c2n dc 0 ac 0

.control
set num_threads=1
option sparse

* We drive 1 A into each side and take Y = 2 A over the common-mode voltage, which is the
* admittance of everything hanging on the plane. Where Im(Y) is zero the plane resonates, and a
* mode there can only grow if the total conductance is negative, so a positive least Re(Y) over
* all crossings means no common-mode resonance seen at the plane can start by itself.
* The sweep starts at 1 MHz because Im(Y) is also zero at DC, and a negative conductance there is
* a growing mode that does not oscillate and never shows as an in-band crossing.
* The third plane is printed for information. The least damped common-mode resonance, near
* 170 GHz in the output transformer's primary, is seen only faintly from the bases.

op
let vdd_read = v(vdd)
set high = $&vdd_read
set low = 0

foreach plane 1 2 3
  set node = b{$plane}
  if $plane = 3
    set node = c2
  end
  set worst = 1e9
  alter i{$plane}p acmag = 1
  alter i{$plane}n acmag = 1

  foreach code 0 31
    if $code = 0
      set level = $high
    else
      set level = $low
    end
    foreach bit 0 1 2 3 4
      alter vd1n{$bit} dc = $level
      alter vd2n{$bit} dc = $level
    end

    * both pairs biased
    op
    let tail1_mv = v(xlna.t1) * 1000
    let tail2_mv = v(xlna.t2) * 1000
    set tail1 = $&tail1_mv
    set tail2 = $&tail2_mv
    if $plane = 1
      echo "tail1_code{$code}_mv = $tail1"
      echo "tail2_code{$code}_mv = $tail2"
    end

    ac dec 500 1e6 200e9
    let vcm = (v(xlna.{$node}p) + v(xlna.{$node}n)) / 2
    let g = real(2 / vcm) * 1000
    let b = imag(2 / vcm) * 1000
    let f = real(frequency)
    let split = vecmax(mag(v(xlna.{$node}p) - v(xlna.{$node}n)) / mag(vcm))
    let n = length(g)

    * zero-frequency end, then every sign change of Im(Y), interpolated
    let figure = g[0]
    let figure_f = f[0]
    let band_min = g[0]
    let band_f = f[0]
    let crossings = 0
    let k = 0
    while k < n - 1
      if g[k+1] < band_min
        let band_min = g[k+1]
        let band_f = f[k+1]
      end
      if (b[k] < 0 and b[k+1] >= 0) or (b[k] > 0 and b[k+1] <= 0)
        let t = b[k] / (b[k] - b[k+1])
        let gx = g[k] + t * (g[k+1] - g[k])
        let crossings = crossings + 1
        if gx < figure
          let figure = gx
          let figure_f = f[k] + t * (f[k+1] - f[k])
        end
      end
      let k = k + 1
    end

    * no crossing above DC: the least Re(Y) anywhere in the sweep stands in
    if crossings = 0
      let figure = band_min
      let figure_f = band_f
    end

    * a stage that lost its bias, or a figure that is not a number, fails the row
    if $tail1 < 100 or $tail2 < 100
      echo "cm{$plane}: a pair tail is below 100 mV at code $code, figure forced to -1000"
      let figure = -1000
    end
    if not (figure > -1e6 and figure < 1e6)
      echo "cm{$plane}: no finite conductance at code $code, figure forced to -1000"
      let figure = -1000
    end

    let figure_ghz = figure_f / 1e9
    echo "cm{$plane}_code{$code}_g_ms = $&figure"
    echo "cm{$plane}_code{$code}_f_ghz = $&figure_ghz"
    echo "cm{$plane}_code{$code}_crossings = $&crossings"
    echo "cm{$plane}_code{$code}_band_ms = $&band_min"
    echo "cm{$plane}_code{$code}_split = $&split"
    if figure < $worst
      set worst = $&figure
    end
  end

  alter i{$plane}p acmag = 0
  alter i{$plane}n acmag = 0
  echo "cm{$plane}_g_min_ms = $worst"
end
.endc

.end
