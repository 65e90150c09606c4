VREF DAC end points at DC
Vdd vdd 0 {vdd}
Rlo0 0 z0 1k
Rlo1 0 z1 1k
Rlo2 0 z2 1k
Rlo3 0 z3 1k
Rlo4 0 z4 1k
Rlo5 0 z5 1k
Rlo6 0 z6 1k
Rhi0 vdd h0 1k
Rhi1 vdd h1 1k
Rhi2 vdd h2 1k
Rhi3 vdd h3 1k
Rhi4 vdd h4 1k
Rhi5 vdd h5 1k
Rhi6 vdd h6 1k
Xlow z6 z5 z4 z3 z2 z1 z0 vref_lo vdd 0 vref_dac
Xhigh h6 h5 h4 h3 h2 h1 h0 vref_hi vdd 0 vref_dac

.control
set num_threads=1
op
let v0 = v(vref_lo)
let v127 = v(vref_hi)
echo "vref_code0_v = $&v0"
echo "vref_code127_v = $&v127"
.endc
.end
