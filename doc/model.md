# Bus model

The bus model (`solidstrobe/model/`) stands in for the eight DQ lines and DBI that are not built in transistors. It takes one corner's block figures, builds the peak-distortion worst-case read eye of every line, turns it into the slicer decisions that the logic bench trains against, and estimates the timing and voltage margin at the trained codes. Everything it computes is a model figure; only its inputs come from schematic simulation.

## Parameters

One corner is one `Params` record, kept as JSON. Its fields, units and source benches are tabulated in the docstring of `solidstrobe/model/params.py`. Loading checks every field: a missing or unknown field, a wrong array length, a time axis whose step is not uniform, NaN or infinity, a VREF or fine-code table that does not run from code 0 to 127, and a decision table without both overdrive signs are each rejected with a one-line message. A `null` in the decision table means the slicer did not decide within the deadline in that bench run.

The time origin of the read pulses is the memory's source edge that launches the bit. The read strobe is edge-aligned, so its source edge is launched at the same instant, and the strobe's channel delay (`pulse_read_tb`) and the sampling-clock delay after the host pad (`strobe_path_tb`) place every slicer's sampling instant on the same axis.

## Equations

A line's voltage at the slicer input is its settled zero plus the superposition of every bit through its pulse:

    v(t) = v0 + sum over lines i, bits k of  b_i[k] p_i(t - k UI)

where p_0 is the line's own pulse for one UI of a one from the memory's 40 Ω driver and p_i is the crosstalk pulse from line i. At a sampling offset tau from the launch of the sampled bit, cursor j of line i is p_i(tau + j UI). In each UI the byte is free within what the DBI encoder can send (at most four of nine lines low), and the UIs are independent, so

    V1(tau) = v0 + min over allowed bytes with the victim at 1 of  sum_i b_i p_i(tau)
                 + sum over j != 0 of  min over allowed bytes of  sum_i b_i p_i(tau + j UI)

and V0(tau) likewise with the victim at 0 and the maximum. The code enumerates the 256 allowed bytes (all 512 for the unconstrained eye). The eye height is the largest V1 - V0, and the eye width at a VREF is the run of tau around the eye's centre where V1 > VREF > V0, with its ends interpolated. The centre is the middle of the open run at half the settled one level; a short channel's opening is flat over most of the bit, so the largest opening would not centre the window.

The eye of a given pattern (`pattern_eye`) superposes the actual bits of the victim and its neighbours through the same pulses and takes the lowest one and highest zero at each phase, for comparison with the transistor lane on the same pattern.

### Sampling instant and decisions

The slicer of line l, edge e (0 = R, 1 = F), at coarse c and fine f samples at

    t_s = e UI + t_strobe(e) + t_clock(e, c, f) + skew_l

with t_clock interpolated linearly between the measured fine codes. The sampled bit is the one whose centre lies nearest, so tau = t_s - k UI with k the nearest whole number to (t_s - centre) / UI. A decision at VREF code v is correct when both hold:

- V1(tau) - offset > VREF(v) and V0(tau) + offset < VREF(v), with the residual offset after trim;
- the slicer's decision time at (VREF, V1 - VREF) and at (VREF, V0 - VREF) is no later than the deserialiser's deadline.

The decision time is read from the table against VREF and signed overdrive, bilinear in VREF and in the log of the overdrive's size. Below the smallest tabulated overdrive it extrapolates on the log (the regenerative law), outside the VREF grid and above the largest overdrive it holds the edge value, and any point that leans on a `null` entry has no decision. No floor is applied to a common mode.

### Training and trim

The model trains much as the logic does: at VREF code 64 it finds, for each slicer, the widest failing run of fine codes that touches neither end, at each coarse setting where both slicers of the line have one. Both slicers share a fine code, so the line takes the code midway between the two band middles, at the coarse setting where the middles lie closer together, and flips the coarse bit. VREF is then centred on the run of codes that passes at every slicer's point, and the bands are found again at that VREF. The trim code of a slicer is the one nearest to cancelling its untrimmed offset; the trim table follows the slicer (a higher code raises the trip point, so with both inputs at VREF the output is 1 below the flip code and 0 from it).

### Budget

At the trained codes the worst slicer sets each figure, estimated at 1e-12 (Q = 7.03):

    dV = Q sigma_v + offset_residual + VREF step / 2
    dT = Q sigma_t + fine step / 2 + duty error
    tau' = tau + (e_DLL / T) D(e, c, f)     only where the clock delays were measured without a running master
    timing margin  = min(tau' - left edge, right edge - tau') - dT,  edges of the eye at VREF ± dV
    voltage margin = min over tau' ± dT of min(V1 - VREF, VREF - V0) - dV

The terms enter as follows.

| term | enters as | from |
|---|---|---|
| clock jitter | Q sigma_t off both sides | assumed, 2 ps rms |
| fine step | half the largest carry step off both sides | deskew_step_tb, carry walk |
| duty error | in full off both sides | strobe_path_tb, codes 0, 64 and 127 |
| DLL static phase error | already in the clock delays of strobe_path_tb, which runs its own master; otherwise it moves the sampling instant by e_DLL / T times the tracked delay D, later when e_DLL is positive | dll_master_tb, deskew_step_tb, strobe_path_tb |
| input noise | Q sigma_v on both sides of VREF | assumed, 1.5 mV rms |
| residual offset | on both sides of VREF | slicer_trim_tb |
| half a VREF step | on both sides of VREF | vref_dac_tb |

The fine step is the largest step in size, rising or falling edge, over the seven major carries of the fine code (15 to 16, 31 to 32 and so on to 111 to 112), where the binary-weighted cells hand over and the step is largest. deskew_step_tb measures both codes of each carry at the run's vctrl, with the deskew driven through the drawn slave segment as in the lane. Each code starts from its own operating point and is read on the fifth cycle (doc/notes/deskew-carry-settling.md).

The DLL term carries the master's static phase error e_DLL, signed, positive when the master line settles longer than the period T (1250 ps). Every starved cell on the master's bias is then slower by e_DLL / T, so the delay of the cells that the strobe passes on the way to the slicer grows by that fraction. D counts the slave segment (slave_delay_ps of dll_master_tb), the deskew's reference segment ahead of the mux and its fine cells at the trained code (deskew_step_tb), and the coarse segment when the coarse bit is set (coarse 1 less coarse 0 in the strobe path's delays). The instant moves, so the term takes from one side of the eye and gives to the other.

strobe_path_tb runs its own master, started at dll_master_tb's closed-loop lock voltage, and measures a cycle 90 ns after the strobe's first edge, when the master's phase error has recovered from the strobe's start and moves by less than 0.1 ps over 10 ns (doc/notes/strobe-path-lane-offset.md). Its delays therefore already hold the master's static phase error, and the blocks and lane scripts mark their parameter files with clock_delay_closed_loop. The budget then adds no DLL term, since adding it would count the error twice. The term is kept for a parameter file whose clock delays were measured at a held vctrl, with no master running. The lane's read runs its own master in the same way, so the model's sampling margins printed beside the lane's never carry the term.

The duty error is subtracted in full, although the R and F delays already place each slicer, so the timing figure is conservative by up to that amount. Reset to trained is the logic bench's cycle count at 100 MHz; that count already holds the wait for dll_lock, which the bench raises timing.hex cycles after dll_start falls, and a count shorter than the lock time is an error.

A parameter file without the DLL fields (dll_phase_error_s and the tracked delays) and without clock_delay_closed_loop gives no budget. The budget command stops with "no DLL term" rather than print a margin without it.

## Assumptions

- Random jitter 2 ps rms on the sampling clock and noise 1.5 mV rms at the slicer input, both fixed and uncorrelated with anything else. Every rate is an estimate from these.
- The channel is linear: ESD clamping of overshoot and the slicers' kickback are not in the pulses. The slicers are held in precharge in the pulse bench, so their input load is the precharged gate.
- Every line has the transistor lane's pulses. Lines are coupled on a ring DQ0, DQ1, ..., DQ7, DBI, DQ0, so every line has two switching neighbours as the lane's bit has. Lines two apart do not couple (the interposer model has no a-to-b capacitance). With only two coupled neighbours the DBI constraint never binds: six quiet lines always make up the five lines high, so the eye with and without DBI is the same. It binds in `eye` on a user's CSV where all eight other lines couple.
- Line skews are fixed numbers, not simulated: 0, +8, −5, +12, −10, +3, −7, +15 and −12 ps for lines 0 to 8.
- The untrimmed slicer offsets are a fixed-seed normal draw (seed 1) with the tt spread of the slicer mismatch run, 13.3 mV.
- The coarse segment is taken as exactly T/4 (312.5 ps) until the deskew with a coarse bit is simulated.

## Commands

| command | does |
|---|---|
| `python3 -m solidstrobe.model tables PARAMS.json DIR` | writes decide.hex, trim.hex, timing.hex and tables.txt for the logic bench |
| `python3 -m solidstrobe.model eye FILE.csv [--vref V] [--ui S]` | prints eye_height_mv, eye_width_ui, eye_height_dbi_mv, eye_width_dbi_ui |
| `python3 -m solidstrobe.model budget PARAMS.json` | prints timing_margin_ui, voltage_margin_mv, the write eye and the model's own trained codes |

Bad input (a missing file, a line that does not parse, an uneven time step, a wrong column count, NaN) stops a command with a one-line message and exit code 1, and nothing is written. The tables are staged and moved into DIR only when all four are ready.

### Pulse CSV

The first line names the columns. Each following line holds ten numbers: time in seconds on a uniform step, the victim's own pulse for one UI of a one above its settled zero, then the crosstalk pulse at the victim from each of the other seven DQ lines and DBI. The default VREF is half the victim's settled one level, the sum of its cursors.

### Touchstone

`solidstrobe.model.touchstone` reads a two-port Touchstone file (50 Ω) with scikit-rf and gives the pulse response of the channel between matched ports by an inverse FFT of S21 times the spectrum of a one-UI pulse with linear edges. tests/cases/channel_interposer_3mm.s2p is generated by tests/cases/channel_interposer_3mm.py from the ladder of scripts/fit_interposer.py (middle line, outer lines in 50 Ω), 50 MHz to 40 GHz. The test runs the ladder netlist itself in ngspice with the same pulse: the two agree within 0.46 % of the 0.40 V peak over the first 4 ns, against a bar of 1 %.

## Results at tt

The parameters come from run `model tt 2026-12-20`: schematic simulations at tt (mos_tt, res, cap and hbt typical, 27 °C, 1.2 V) run outside signoff through the kit's corner libraries, one bench at a time. tests/cases/model_params_tt.json is generated from that run by tests/cases/model_params_tt.py, with the block figures it types in from the datasheets (fine step 5.6 ps, VREF step 7.44 mV, residual offset 2.03 mV, trim step 2.26 mV, DLL lock 247 ns).

| bench | figures | CPU s |
|---|---|---|
| pulse_read_tb | pulses at the slicer input, strobe channel delay 62.3 ps rise, 62.3 ps fall | 62 |
| pulse_write_tb | pulses at the memory pad | 11 |
| slicer_decision_tb, mode 1 | deserialiser setup 57.3 ps (rise), −36.8 ps (fall), so the deadline is 567.7 ps | 28 |
| slicer_decision_tb, mode 0 | decision time table | 54 |
| strobe_path_tb at vc 0.542 V, codes 0, 32, 64, 96, 127 | 1137 / 1059 ps to 1626 / 1632 ps (rise / fall) | 84 |
| vref_dc_tb | 0.1500 V at code 0, 1.0395 V at code 127 | < 1 |

Slicer decision time at tt in ps (clock rise to q at half supply, `miss` where q did not switch within the 567.7 ps deadline), from slicer_decision_tb:

| VREF \ DQ − VREF | −300 mV | −20 mV | −5 mV | +5 mV | +20 mV | +300 mV |
|---|---|---|---|---|---|---|
| 0.3 V | miss | miss | miss | miss | miss | 241 |
| 0.4 V | miss | miss | miss | miss | miss | 195 |
| 0.5 V | 413 | 464 | 503 | 446 | 379 | 174 |
| 0.6 V | 284 | 328 | 358 | 310 | 270 | 164 |
| 0.8 V | 217 | 256 | 289 | 244 | 210 | 159 |
| 1.0 V | 203 | 246 | 283 | 239 | 202 | 169 |

Model figures from tests/cases/model_params_tt.json:

| figure | value |
|---|---|
| read eye height, worst case with DBI | 1199 mV |
| read eye width at 0.6 V, worst case with and without DBI | 0.963 UI |
| read eye width at 0.6 V, victim alone | 0.999 UI |
| read eye on the lane's PRBS7 pattern (seeds 7f, 35, 5a), at 0.6 V | 1199 mV, 0.982 UI |
| write eye at the memory pad, worst case with DBI | 1227 mV, 0.968 UI |
| model's trained VREF code | 88 (0.766 V) |
| model's trained codes | coarse 0, fine 109 to 115 on every line |
| timing margin, smaller side, 1e-12 estimate | 0.343 UI |
| voltage margin, 1e-12 estimate | 389 mV |
| DLL lock, timing.hex | 25 cycles |

Superposition was checked against a transient of the same channel (the read_channel of pulse_read_tb, victim and both neighbours on PRBS7 with seeds 7f, 35 and 5a, 48 bits, 55 CPU s, same run): after the first two bits the model's waveform stays within 8.0 mV of the simulated one (1.0 mV rms), and the eye width over bits 5 to 47 is 0.975 UI (model) against 0.982 UI (schematic) at 0.6 V, and 0.918 against 0.924 UI at 0.766 V. The check deck is not kept as a bench.

At VREF code 64 every slicer shows a whole failing band of 5 to 7 fine codes at both coarse settings, and the codes half a UI away pass. The R and F slicers' bands lie about 15 codes apart at coarse 0 (low fine codes) and 2 to 4 codes apart at coarse 1 (high fine codes), because the strobe path's rising and falling edges differ by 78 ps at code 0 and 6 ps at code 127 in this run; the duty error of 38.8 ps taken from that spread is the largest single item of the timing budget.

The same benches were run at ss (mos_ss, wcs passives, 105 °C, 1.14 V, vc 0.614 V) and ff (mos_ff, bcs passives, −20 °C, 1.26 V, vc 0.487 V) in runs `model ss 2026-12-20` and `model ff 2026-12-20`, with the block figures of the datasheets at those corners. At ff the VREF ends come from the DAC's measured law (vdd × (21.42 + code) / 171.3), because vref_dc_tb stopped on its own decode check in that run. The deadline is 617.8 ps at ff from slicer_decision_tb's mode 1; at ss mode 1 stopped (two d edges where seven were expected), so the ss table was run at 500 ps, the deser8 data window found at ss (deser8-design.md). Their parameter files are not kept in the repository.

| figure (model, 1e-12 estimate) | ss | ff |
|---|---|---|
| timing margin, smaller side | 0.301 UI | 0.325 UI |
| voltage margin | 345 mV | 411 mV |
| duty error subtracted | 47.2 ps | 41.3 ps |
| write eye at the memory pad, worst case with DBI | 1162 mV, 0.955 UI | 1292 mV, 0.994 UI |

## Open points

- The VREF DAC ends at 1.04 V at tt while the eye's top is near 1.2 V, so no VREF code finds the upper voltage edge, and training centres VREF between the slicer's lower limit and the DAC's top (code 88) rather than in the eye.
- The slicer misses the deadline for a zero with VREF at 0.4 V or below (and for a 5 mV zero below about 0.48 V), so the lower voltage edge that training finds is the slicer's and not the eye's.
- The coarse segment is assumed to be exactly T/4 until strobe_path_tb runs the deskew with its coarse bit.
- The blocks bench does not build the parameters at each corner yet, so the margin rows are not printed by signoff.
