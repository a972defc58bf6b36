import numpy as np

from spice import CLOCK_PERIOD, EDGE, POWER_UP, SOLVER_OPTIONS, UI, BenchError, run_ngspice

# Steps are 1 to 4 ps, and at fast a 2 ps step limit stops on the delay line's loads during power-up.
TABLE_STEP = 1e-12
LANE_TAP = 15  # the data lane sits at the far end of the spine
# The line settles from the supply ramp for about its own delay, and at the longest settings ck toggles
# while it does. The first input edge therefore comes 250 ps after the ramp, and each code looks for ck's
# edges only from 100 ps before the delay of the code below it. Code 0 is measured first for that reason.
SETTLING = 250e-12
LEAD = 100e-12
LONGEST = 600e-12  # longest path a first code may have
STEP_BOUND = 6e-12  # largest step a code, above the specification's 5 ps


def delay_table_deck(corner, codes, result_file, half, max_step=TABLE_STEP):
    """Clock pre-amplifier output to the lane's SAFF clock pin, through the spine and the delay line, at some codes
    with half held high or low.

    The spine carries its real loads: the lane's delay line with both samplers and the divider on tap LANE_TAP,
    and the first stage of a delay line on every other tap.
    """
    vdd = corner["vdd"]
    taps = " ".join(f"tap{k}" for k in range(16))
    first_edge = POWER_UP + SETTLING
    lines = [f"* clock path delay at {corner['name']}, half {'high' if half else 'low'}",
             f".include {corner['header']}", f".include {corner['netlist']}",
             f"Vdd vdd 0 PWL(0 0 {POWER_UP * 1e12:.0f}p {{vdd}})",
             f"Vin in_src 0 PULSE(0 {vdd} {(first_edge - EDGE / 2) * 1e12:.1f}p {EDGE * 1e12:.0f}p {EDGE * 1e12:.0f}p "
             f"{(CLOCK_PERIOD / 2 - EDGE) * 1e12:.3f}p {CLOCK_PERIOD * 1e12:.3f}p)",
             "Rin in_src in 100",
             f"Xspine in {taps} vdd 0 clock_spine",
             *[f"Xspine_load{tap} tap{tap} spine_load{tap} vdd 0 rx_delay_line_input" for tap in range(16) if tap != LANE_TAP],
             *[f"Vcode{bit} code{bit}_src 0 PWL(0 0 {POWER_UP * 1e12:.0f}p 0)" for bit in range(6)],
             *[f"Rcode{bit} code{bit}_src code{bit} 1k" for bit in range(6)],
             f"Vhalf half_src 0 PWL(0 {vdd if half else 0} {POWER_UP * 1e12:.0f}p {vdd if half else 0})",
             "Rhalf half_src half 1k",
             f"Xdelay tap{LANE_TAP} " + " ".join(f"code{bit}" for bit in range(6)) + " half ck ckb vdd 0 rx_delay_line",
             "Xeven pd pn ck e eb vdd 0 rx_saff", "Xodd pd pn ckb o ob vdd 0 rx_saff",
             "Rpd pd 0 1k", "Rpn pn vdd 1k", "Rrst rst 0 1k",
             "Xdivider ck ckb rst c3 c3b c15 c15b vdd 0 rx_divider",
             SOLVER_OPTIONS,
             ".control"]
    previous = None
    for code in measured_codes(codes):
        level = lambda bit: vdd if code >> bit & 1 else 0  # noqa: E731
        lines += [f"alter vcode{bit} pwl = [ 0 {level(bit)} {POWER_UP * 1e12:.0f}p {level(bit)} ]" for bit in range(6)]
        if previous is None:
            lines += [f"set start = {first_edge - 5e-12:.4e}", f"set stop = {first_edge + CLOCK_PERIOD / 2 + LONGEST:.4e}"]
        else:
            lines += [f"let start = $last + {first_edge - LEAD:.4e}",
                      f"let stop = $last + {first_edge + CLOCK_PERIOD / 2 + LEAD + (code - previous) * STEP_BOUND:.4e}",
                      'set start = "$&start"', 'set stop = "$&stop"']
        lines += [f"let falling = $start + {CLOCK_PERIOD / 2:.4e}", 'set falling = "$&falling"']
        # first edges after power-up, since the path can be longer than a clock period; ck and ckb averaged
        lines += [f"tran 1p $stop 0 {max_step * 1e12:.1f}p uic",
                  f"meas tran rise{code} trig v(in) val={vdd / 2} rise=1 targ v(ck) val={vdd / 2} rise=1 td=$start",
                  f"meas tran fall{code} trig v(in) val={vdd / 2} fall=1 targ v(ck) val={vdd / 2} fall=1 td=$falling",
                  f"echo {code} $&rise{code} $&fall{code} >> {result_file}",
                  f'set last = "$&rise{code}"']
        previous = code
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def measured_codes(codes):
    """The codes in rising order, from code 0 whether asked for or not."""
    return sorted(set(codes) | {0})


def measure_delays(corner, codes, name, half=False, max_step=TABLE_STEP, minutes=15):
    folder = corner["folder"]
    result = folder / f"{name}.txt"
    result.unlink(missing_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(delay_table_deck(corner, codes, result.name, half, max_step))
    run_ngspice(deck, minutes=minutes)
    try:
        rows = np.loadtxt(result, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"the clock path table is unreadable ({error}); see {deck.with_suffix('.log')}")
    delays = first_edge_delays(rows, measured_codes(codes), deck.with_suffix(".log"))
    return {code: delays[code] for code in codes}


def first_edge_delays(rows, codes, log):
    """{code: delay} from rows of code, rising and falling delay, the two averaged.

    At the longest settings the line is still settling from the supply ramp when the input's first edge enters,
    so ck is still high then. It falls once before that edge arrives, so the first rise is still the input's, but
    a fall taken on the settling would lie half a period or more ahead of the rise. Rise and fall must agree.
    """
    if rows.ndim != 2 or rows.shape != (len(codes), 3) or not np.all(np.isfinite(rows)) or np.any(rows[:, 1:3] <= 0):
        raise BenchError(f"the clock path table has {len(rows)} rows for {len(codes)} codes or bad values; see {log}")
    if sorted(rows[:, 0].astype(int).tolist()) != sorted(codes):
        raise BenchError(f"the clock path table has other codes than those asked for; see {log}")
    apart = np.abs(rows[:, 2] - rows[:, 1])
    if np.any(apart > UI / 4):
        code = int(rows[np.argmax(apart), 0])
        raise BenchError(f"ck's first fall is {apart.max() * 1e12:.0f} ps from its first rise at code {code},"
                         " so one of them is not the input's")
    return {int(row[0]): float(row[1:3].mean()) for row in rows}
