import math

from .decks import UI, PERIOD, bus
from .prbs import prbs7

EDGE = 50e-12
SOURCE_OHMS = 40
SEEDS = {"dq": 0x7F, "na": 0x35, "nb": 0x5A}
READ_START = 2e-9
# The deserialisers reset synchronously, so rst_b is held low over several
# sampling-clock edges and released a quarter period after a clk edge, half
# way to the clkb edge, to meet setup and hold on both.
RESET_CYCLES = 5
# strobe_path_tb and the read deck run at one maximum step, because the model's instants come from the
# bench and the lane's edges are compared with them. 10 ps holds strobe_path_tb within 1 ps of 5 ps at ff for
# about 40 % less CPU (doc/notes/lane-run-time.md).
MAX_STEP = "10p"


def codes_block(name, value, width, supply="vdd"):
    lines = []
    for bit in range(width - 1, -1, -1):
        level = f"{{{supply}}}" if value >> bit & 1 else "0"
        lines.append(f"V{name}{bit} {name}_s{bit} 0 {level}")
        lines.append(f"R{name}{bit} {name}_s{bit} {name}{bit} 1k")
    return lines


# The lane decks' bench sources have tanh edges with the 10-90 % time of the 50 ps ramps. Every
# PWL corner is a breakpoint at which ngspice restarts with a short first-order step, and those
# restarts took about 40 % of the read deck's time points.
TANH_TAU = 0.8 * EDGE / (2 * math.atanh(0.8))


def tanh_source(name, node, initial, steps):
    """A B-source that starts at initial and changes by each (time, change) of steps in one tanh edge."""
    terms = [f"{initial:.6g}"] + [f"{change / 2:+.6g}*(1+tanh((time-{time:.6e})/{TANH_TAU:.4e}))"
                                  for time, change in steps]
    lines, current = [], f"B{name} {node} 0 V="
    for term in terms:
        if len(current) + len(term) > 200:
            lines.append(current)
            current = "+ "
        current += term
    return "\n".join(lines + [current])


def bit_steps(bits, start, unit, high):
    return [(start + k * unit, high * (int(bits[k]) - int(bits[k - 1]))) for k in range(1, len(bits))
            if bits[k] != bits[k - 1]]


def clock_steps(start, stop, period, high, low=0.0):
    """Rising edges (from low to high) at start + k period, falling half a period later."""
    steps, time = [], start
    while time < stop:
        steps += [(time, high - low), (time + period / 2, low - high)]
        time += period
    return steps


def memory_line(name, node, bits, start, vdd):
    """Memory-side driver: 40 ohm with real edges behind the memory's pad."""
    return [tanh_source(name, f"{name}_src", vdd * int(bits[0]), bit_steps(bits, start, UI, vdd)),
            f"R{name} {name}_src {node} {SOURCE_OHMS}",
            f"Xpm_{name} {node} vdd_mem 0 pad_esd"]


# READ

def read_deck(vdd, vctrl, codes, clock_delay, stop, window, offset=0, shunts=True, klu=False):
    """PRBS7 from the memory over pads and channel into the transistor read path.

    codes: deskew, coarse, trim and vref codes; clock_delay: strobe edge to sampling
    clock, which times the bench clocks of the other lines' slicers; offset:
    where in the PRBS7 sequence DQ starts.
    """
    if codes.get("coarse") not in (0, 1):
        raise ValueError(f"coarse code must be 0 or 1, got {codes.get('coarse')}")
    count = int((stop - READ_START) / UI) + 1
    pattern = {line: prbs7(count, seed) for line, seed in SEEDS.items()}
    pattern["dq"] = read_pattern(count, offset)
    reset = READ_START + clock_delay + RESET_CYCLES * PERIOD + PERIOD / 4
    lines = ["solidstrobe read lane", ".include spice/dll/dll_master.sp", ".include spice/rx/deskew_loads.sp", "",
             "* SUPPLIES",
             "Vrx vdd_rx 0 {vdd}", "Vvref vdd_vref 0 {vdd}", "Vdll vdd_dll 0 {vdd}", "Vstrx vdd_strx 0 {vdd}",
             "Vio vdd_io 0 {vdd}", "Vdum vdd_dum 0 {vdd}", "Vmem vdd_mem 0 {vdd}", "",
             "* MEMORY SIDE"]
    for line, node in (("dq", "m_dq"), ("na", "m_na"), ("nb", "m_nb")):
        lines += memory_line(line, node, pattern[line], READ_START, vdd)
    lines += [tanh_source("st", "st_src", 0.0, clock_steps(READ_START, stop, PERIOD, vdd)),
              f"Rst st_src m_dqst {SOURCE_OHMS}", "Xpm_st m_dqst vdd_mem 0 pad_esd",
              tanh_source("sc", "sc_src", vdd, clock_steps(READ_START, stop, PERIOD, 0.0, vdd)),
              f"Rsc sc_src m_dqsc {SOURCE_OHMS}", "Xpm_sc m_dqsc vdd_mem 0 pad_esd",
              f"Rsq m_sq 0 {SOURCE_OHMS}", "Xpm_sq m_sq vdd_mem 0 pad_esd", "",
              "* CHANNEL",
              "Xch_dq na dq nb m_na m_dq m_nb 0 interposer_3mm",
              "Xch_dqs dqst dqsc sq m_dqst m_dqsc m_sq 0 interposer_3mm", "",
              "* HOST PADS, WRITE DRIVERS OFF"]
    for pad in ("dq", "na", "nb", "dqst", "dqsc", "sq"):
        lines.append(f"Xph_{pad} {pad} vdd_io 0 pad_esd")
    for pad in ("dq", "dqst", "dqsc"):
        lines += [f"Xpre_{pad} off_lo off_lo pu_{pad} pd_{pad} vdd_io 0 tx_predrv",
                  f"Xdrv_{pad} pu_{pad} pd_{pad} {pad} vdd_io 0 tx_drv"]
    lines += ["Roff off_lo 0 1k", "Ron vdd_rx on_hi 1k", "",
              "* MASTER DLL, STARTED AT THE CLOSED-LOOP LOCK VOLTAGE",
              tanh_source("ck", "ck_src", 0.0, clock_steps(0.5e-9, stop, PERIOD, vdd)),
              "Rck ck_src ck800 50",
              "Rstart start 0 1k",
              f"Varm arm_src 0 PWL(0 0 0.2n 0 0.25n {vdd} 1.2n {vdd} 1.25n 0)",
              "Rarm arm_src arm 1k",
              "Xdll ck800 start arm vctrl vbp lock vdd_dll 0 dll_master",
              f".ic v(vctrl)={vctrl:.5f}", "",
              "* STROBE PATH",
              "Xdqsrx dqst dqsc on_hi clk_s vdd_strx 0 dqs_rx",
              "Xslave clk_s slave_o vctrl vbp vdd_strx 0 dll_slave_line",
              "Xfan slave_o fan_o vdd_strx 0 clk_fanout"]
    lines += codes_block("dk", codes["deskew"], 7)
    lines += [f"Vcoarse coarse_s 0 {'{vdd}' if codes['coarse'] else '0'}", "Rcoarse coarse_s coarse 1k"]
    lines.append(f"Xdsk fan_o coarse {bus('dk', 7)} vctrl vbp clk clkb vdd_rx 0 deskew")
    lines += ["Xbyte fan_o vctrl vbp vdd_dum 0 deskew_loads", "",
              "* OTHER LINES' SLICERS ON VREF, OWN SUPPLY, BENCH CLOCKS AT THE LIVE PHASE"]
    first = READ_START + clock_delay
    lines += [tanh_source("dclk", "dclk_src", 0.0, clock_steps(first, stop, PERIOD, vdd)), "Rdclk dclk_src dclk 50",
              tanh_source("dclkb", "dclkb_src", vdd, clock_steps(first, stop, PERIOD, 0.0, vdd)),
              "Rdclkb dclkb_src dclkb 50"]
    lines.append("* lines 1 to 8 on each clock phase, half with the input high: four groups of four")
    lines.append("* identical slicers with identical inputs, each group one instance with m=4")
    for half, clock in (("r", "dclk"), ("f", "dclkb")):
        for level, node in (("h", "vdd_dum"), ("l", "0")):
            lines += [f"Rdin{half}{level} {node} din{half}{level} 250",
                      f"Xdsl{half}{level} {clock} din{half}{level} vref {bus('tm', 6)} dq{half}{level} dqb{half}{level} "
                      f"vdd_dum 0 slicer m=4"]
    lines += ["", "* BIT RECEIVER"]
    lines += codes_block("tm", codes["trim"], 6)
    lines += codes_block("vc", codes["vref"], 7)
    lines += ["Xvref " + bus("vc", 7) + " vref vdd_vref 0 vref_dac",
              "Xcal dq vref off_lo vdd_rx 0 rx_cal_sw",
              f"XslR clk dq vref {bus('tm', 6)} qr qrb vdd_rx 0 slicer",
              f"XslF clkb dq vref {bus('tm', 6)} qf qfb vdd_rx 0 slicer",
              f"Vrst rst_src 0 PWL(0 0 {reset:.4e} 0 {reset + EDGE:.4e} {vdd})", "Rrst rst_src rst_b 1k",
              f"XdsR qr clkb rst_b {bus('r', 8)} rdclk vdd_rx 0 deser8",
              f"XdsF qf clk rst_b {bus('f', 8)} rdclkf vdd_rx 0 deser8", ""]
    saved = ["v(dq)", "v(vref)", "v(clk)", "v(clkb)", "v(qr)", "v(qf)", "v(rdclk)", "v(vctrl)", "v(lock)",
             "v(dqst)", "v(dqsc)", "v(xdll.refp)", "v(xdll.fb)"]
    saved += [f"v(r{b})" for b in range(8)] + [f"v(f{b})" for b in range(8)]
    supplies = {"rx": "vrx", "vref": "vvref", "dll": "vdll", "strx": "vstrx", "io": "vio"}
    # 1 Gohm from every node to ground (at most 1.2 nA) lets some decks' operating point converge and stops
    # others' (ss, 2026-12-20); read_part runs a deck again without it when it finds none
    if shunts:
        lines += [".option rshunt=1e9", ""]
    if klu:
        lines += [".options klu", ""]
    lines += [".control", "set num_threads=1", f"tran 5p {stop:.4e} 0 {MAX_STEP}"]
    # the io pads return line overshoot to vdd_io through their ESD diodes while the drivers are off,
    # so its net charge can come out positive; only the charge it delivers is counted, none returned
    lines.append("let i_io_out = (i(vio) - abs(i(vio))) / 2")
    for name, source in supplies.items():
        current = "i_io_out" if name == "io" else f"i({source})"
        lines.append(f"meas tran q_{name} integ {current} from={window[0]:.4e} to={window[1]:.4e}")
        lines.append(f'echo "read_charge_{name} = $&q_{name}"')
    lines += ["linearize " + " ".join(saved), "set wr_singlescale", "set wr_vecnames",
              "wrdata read_wave.txt " + " ".join(saved), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_pattern(count, offset=0):
    return prbs7(count + offset, SEEDS["dq"])[offset:]


# WRITE
# ser8 counts from the first rising ck800 edge after rst_b rises, so rst_b
# rises in the middle of a low phase; ck200 then rises on the second edge
# after that, and the word for each ck200 edge is taken two edges later.
CLOCK_START = 0.5e-9
RESET_EDGE = 2
WORD_CHANGE = 0.4e-9
NEIGHBOUR_LAG = 0.3e-9


def rising(k):
    return CLOCK_START + k * PERIOD


def write_deck(vdd, words, stop, window):
    """Bench words into ser8 and out through the driver, pads and channel to the memory pad."""
    count = int(stop / UI) + 1
    neighbours = {line: prbs7(count, SEEDS[line]) for line in ("na", "nb")}
    reset = rising(RESET_EDGE) + 0.75 * PERIOD
    lines = ["solidstrobe write lane", "",
             "* SUPPLIES",
             "Vtx vdd_tx 0 {vdd}", "Vstx vdd_stx 0 {vdd}", "Vmem vdd_mem 0 {vdd}", "Vbench vdd 0 {vdd}", "",
             "* BENCH CLOCK AND RESET",
             tanh_source("ck", "ck_src", 0.0, clock_steps(CLOCK_START, stop, PERIOD, vdd)), "Rck ck_src ck800 50",
             tanh_source("ckb", "ckb_src", vdd, clock_steps(CLOCK_START, stop, PERIOD, 0.0, vdd)),
             "Rckb ckb_src ck800_b 50",
             f"Vrst rst_src 0 PWL(0 0 {reset - EDGE / 2:.4e} 0 {reset + EDGE / 2:.4e} {vdd})",
             "Rrst rst_src rst_b 1k", "",
             "* WORDS, LAUNCHED AFTER EACH ck200 EDGE"]
    launch = rising(RESET_EDGE + 2) + WORD_CHANGE
    for bit in range(8):
        levels = [w >> bit & 1 for w in words]
        lines += [tanh_source(f"d{bit}", f"d{bit}_src", vdd * levels[0], bit_steps(levels, launch, 4 * PERIOD, vdd)),
                  f"Rd{bit} d{bit}_src d{bit} 200"]
    lines += ["", "* DQ TRANSMITTER",
              f"Xser {bus('d', 8)} ck800 ck800_b rst_b dout ck200 vdd_tx 0 ser8",
              "Cck200 ck200 0 10f",
              "Roe vdd_tx oe 1k",
              "Xpre dout oe pu pd vdd_tx 0 tx_predrv",
              "Xdrv pu pd dq vdd_tx 0 tx_drv",
              "Xph_dq dq vdd_tx 0 pad_esd", "",
              "* STROBE TRANSMITTER, CHARGED ONE EIGHTH",
              "Roes vdd_stx oes 1k",
              "Xpre_st ck800 oes pu_st pd_st vdd_stx 0 tx_predrv",
              "Xdrv_st pu_st pd_st dqst vdd_stx 0 tx_drv",
              "Xpre_sc ck800_b oes pu_sc pd_sc vdd_stx 0 tx_predrv",
              "Xdrv_sc pu_sc pd_sc dqsc vdd_stx 0 tx_drv",
              "Xph_st dqst vdd_stx 0 pad_esd", "Xph_sc dqsc vdd_stx 0 pad_esd",
              "Rsq sq 0 40", "Xph_sq sq vdd_stx 0 pad_esd", "",
              "* NEIGHBOURS, HOST-SIDE BENCH SOURCES ALIGNED WITH DQ AT THE PAD"]
    aligned = (first_write_bit() + NEIGHBOUR_LAG) % UI
    for line in ("na", "nb"):
        lines += [tanh_source(line, f"{line}_src", vdd * int(neighbours[line][0]),
                              bit_steps(neighbours[line], aligned, UI, vdd)),
                  f"R{line} {line}_src {line} {SOURCE_OHMS}", f"Xph_{line} {line} vdd 0 pad_esd"]
    lines += ["", "* CHANNEL AND MEMORY PADS",
              "Xch_dq na dq nb m_na m_dq m_nb 0 interposer_3mm",
              "Xch_dqs dqst dqsc sq m_dqst m_dqsc m_sq 0 interposer_3mm"]
    for pad in ("dq", "na", "nb", "dqst", "dqsc", "sq"):
        lines.append(f"Xpm_{pad} m_{pad} vdd_mem 0 pad_esd")
    saved = ["v(m_dq)", "v(dq)", "v(dout)", "v(ck200)", "v(ck800)"]
    lines += ["", ".control", "set num_threads=1", f"tran 5p {stop:.4e} 0 25p",
              f"meas tran q_tx integ i(vtx) from={window[0]:.4e} to={window[1]:.4e}",
              f"meas tran q_stx integ i(vstx) from={window[0]:.4e} to={window[1]:.4e}",
              'echo "write_charge_tx = $&q_tx"', 'echo "write_charge_stx = $&q_stx"',
              "linearize " + " ".join(saved), "set wr_singlescale", "set wr_vecnames",
              "wrdata write_wave.txt " + " ".join(saved), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def first_write_bit():
    """Nominal time of word 0's d0 at the driver input: two edges after its ck200 edge, plus ser8's latency."""
    return rising(RESET_EDGE + 4) + 0.8e-9
