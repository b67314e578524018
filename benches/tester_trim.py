#!/usr/bin/env python3
# ------------------------------------------------------------------------
# tester_trim.py           trim at 27 C, code held over temperature
# ------------------------------------------------------------------------

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import trim  # noqa: E402
from measure import MeasureError, read_named, read_wrdata, report  # noqa: E402

# ------------------------------------------------------------------------
# Temperatures and reads
# ------------------------------------------------------------------------

TRIM_TEMP    = 27
TEMPERATURES = (-40, 27, 125)
LEVELS       = (1.0, 1.1, 1.2)
RESET_CODE   = 0b10000
RESET_LEVEL  = 1.1
SELECT_OHM   = 100
OPEN_OHM     = 1e12

# The 27 C read of the held code must give the offset that the transient
# left after the trim. A larger gap means that the hold did not keep the
# trimmed state or the run drew its mismatch again. Magnitudes are
# compared, because two levels of nearly equal and opposite offset can
# trade places as the worst.
HOLD_AGREE_MV = 0.1

PINS = ("b4", "b3", "b2", "b1", "b0", "trim_en", "park")
BITS = PINS[:5]

DECK = "Arbquad trim on the tester, code held over temperature\n" + trim.HEAD + """
* Stimulus of the trim bench. A dc value on a pwl source would also set
* the operating point of the transient, so the reads that follow it take
* their levels from the series sources vdd and vlevel, at zero until then.
vramp  ramp       0  pwl(0 0 {ramp_start}u 0 {ramp_end}u {vdd})
vdd    vdd        ramp  dc 0
vsrc   step       0  pwl(0 0 {ramp_start}u 0 {ramp_end}u {input}
+                         {step_low}u {input} {step_low_end}u {low}
+                         {step_high}u {low} {step_high_end}u {high})
vlevel src        step  dc 0
rsrc   src        vin 1k
""" + trim.CLOCKS + """
xdut   vdd 0 vin vout b4 b3 b2 b1 b0 trim_en park cmp vdd 0 0 arbquad
""" + trim.BUS + "\n" + trim.logic("vdd", [f"{pin}_logic" if pin != "trim_done" else pin for pin in trim.OUTPUTS]) + """
* Selection of each logic pin. The logic drives it during the search, and
* a hold source takes over for the reads.
{selection}

.control
set num_threads=1
option temp={trim_temp}
save vin vout trim_en trim_done b4 b3 b2 b1 b0
tran 10n {stop}u 0 20n
wrdata trim.txt v(vin) v(vout) v(trim_en) v(trim_done) v(b4) v(b3) v(b2) v(b1) v(b0)

* hold the code that the search left
{hold}

* reads
{reads}
.endc
.end
"""


def selection_lines():
    lines = []
    for pin in PINS:
        lines += [f"rl_{pin} {pin}_logic {pin} {SELECT_OHM}",
                  f"rh_{pin} {pin}_hold {pin} {OPEN_OHM:g}",
                  f"vh_{pin} {pin}_hold 0 dc 0"]
    return "\n".join(lines)


def hold_lines(supply):
    lines = []
    for pin in BITS:
        lines += [f"let held_{pin} = {supply:g} * ({pin}[length({pin}) - 1] gt {supply / 2:g})",
                  f"alter vh_{pin} dc = $&held_{pin}"]
    for pin in PINS:
        lines += [f"alter rl_{pin} = {OPEN_OHM:g}", f"alter rh_{pin} = {SELECT_OHM}"]
    lines.append(f"print {' '.join(f'held_{pin}' for pin in BITS)} > held.txt")
    lines.append(f"alter vdd dc = {supply:g}")
    return "\n".join(lines)


def read_name(temp, level, reset=False):
    sign = "m" if temp < 0 else ""
    return f"{'reset' if reset else 'read'}_{sign}{abs(temp)}_{level:.1f}".replace(".", "p")


def read_lines(supply):
    """Held code at every temperature and level, then the reset code at one
    level. The reset code is applied last, since it overwrites the hold.

    Each operating point starts from the const plot. An op that fails then
    leaves no v(vout) to read and an empty file, rather than the vectors of
    the read before it."""
    def read(name):
        return ["setplot const", "op", "let offset = v(vout) - v(vin)", f"print offset > {name}.txt"]

    lines = []
    for temp in TEMPERATURES:
        lines.append(f"option temp={temp}")
        for level in LEVELS:
            lines.append(f"alter vlevel dc = {level:g}")
            lines += read(read_name(temp, level))
    for bit in BITS:
        lines.append(f"alter vh_{bit} dc = {supply if RESET_CODE >> (4 - BITS.index(bit)) & 1 else 0:g}")
    lines.append(f"alter vlevel dc = {RESET_LEVEL:g}")
    for temp in TEMPERATURES:
        lines.append(f"option temp={temp}")
        lines += read(read_name(temp, RESET_LEVEL, reset=True))
    return "\n".join(lines)


# ------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------

def held_code(levels, supply):
    """Code of the hold sources, from b4 down to b0."""
    code = 0
    for level in levels:
        if not (abs(level) < 0.05 * supply or abs(level - supply) < 0.05 * supply):
            raise MeasureError(f"a hold source sits at {level:g} V, neither rail")
        code = 2 * code + int(level > supply / 2)
    return code


def worst(values):
    """The value of largest magnitude."""
    if not values:
        raise MeasureError("no offset to take the worst of")
    return max(values, key=abs)


def tester_figures(reads, resets, trimmed, code):
    """Offsets after the tester trim at each temperature and over all.

    reads: {(temp, level): offset in V} at the held code.
    resets: {temp: offset in V} at the reset code and RESET_LEVEL.
    trimmed: figures of the transient (trim.trim_figures).
    code: the code that the hold sources applied."""
    missing = [key for key in ((temp, level) for temp in TEMPERATURES for level in LEVELS) if key not in reads]
    missing += [temp for temp in TEMPERATURES if temp not in resets]
    if missing:
        raise MeasureError(f"reads missing for {missing}")
    if code != trimmed["code"]:
        raise MeasureError(f"the hold applied code {code}, the search ended on {trimmed['code']}")

    figures = {"code": code, "offset_before_mv": trimmed["offset_before_mv"],
               "offset_before_signed_mv": trimmed["offset_before_signed_mv"]}
    worst_at = {}
    for temp, tag in zip(TEMPERATURES, ("cold", "room", "hot")):
        worst_at[temp] = worst([reads[temp, level] for level in LEVELS])
        figures[f"tester_{tag}_mv"] = abs(worst_at[temp]) * 1e3
        figures[f"tester_{tag}_signed_mv"] = worst_at[temp] * 1e3
    figures["tester_offset_mv"] = max(abs(value) for value in worst_at.values()) * 1e3

    room = abs(worst_at[TRIM_TEMP]) * 1e3
    figures["hold_gap_mv"] = room - trimmed["offset_after_mv"]
    if abs(figures["hold_gap_mv"]) > HOLD_AGREE_MV:
        raise MeasureError(f"the held code reads {room:.3f} mV at {TRIM_TEMP} C, the transient "
                           f"{trimmed['offset_after_mv']:.3f} mV after the trim")

    # correction of the held code against the reset code, at one level
    correction = {temp: reads[temp, RESET_LEVEL] - resets[temp] for temp in TEMPERATURES}
    figures["correction_mv"] = correction[TRIM_TEMP] * 1e3
    figures["correction_drift_mv"] = worst([correction[temp] - correction[TRIM_TEMP]
                                            for temp in TEMPERATURES if temp != TRIM_TEMP]) * 1e3
    figures["reset_drift_mv"] = worst([resets[temp] - resets[TRIM_TEMP]
                                       for temp in TEMPERATURES if temp != TRIM_TEMP]) * 1e3
    return figures


def read_run(folder, supply):
    time, columns = read_wrdata(os.path.join(folder, "trim.txt"), 9)
    vin, vout, trim_en, trim_done = columns[:4]
    trimmed = trim.trim_figures(time, vin, vout, trim_en, trim_done, columns[4:], supply, trim.RESET_US * 1e-6)
    levels = read_named(os.path.join(folder, "held.txt"), [f"held_{pin}" for pin in BITS])
    reads = {(temp, level): read_named(os.path.join(folder, f"{read_name(temp, level)}.txt"), ["offset"])[0]
             for temp in TEMPERATURES for level in LEVELS}
    resets = {temp: read_named(os.path.join(folder, f"{read_name(temp, RESET_LEVEL, reset=True)}.txt"), ["offset"])[0]
              for temp in TEMPERATURES}
    return tester_figures(reads, resets, trimmed, held_code(levels, supply))


# ------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------

def run(folder):
    header, netlist, supply = trim.environment()

    # a file left from an earlier run must not stand in for a read
    for name in os.listdir(folder):
        if name.endswith(".txt"):
            os.remove(os.path.join(folder, name))

    deck = DECK.format(**trim.stimulus(header, netlist, supply), trim_temp=TRIM_TEMP, selection=selection_lines(),
                       hold=hold_lines(supply), reads=read_lines(supply))
    trim.simulate(folder, "tester_trim", deck)
    return read_run(folder, supply)


def main():
    folder = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else "")
    return report("tester_trim.py", run, folder)


if __name__ == "__main__":
    sys.exit(main())
