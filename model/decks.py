"""Decks of the model benches"""

from .runs import ROOT

EDGE = 0.1e-6
START_LEVEL = 20e-6
START_TIME = 100e-6


def _value(number):
    return f"{number:.6g}"


def staircase(levels, spans, start_level=START_LEVEL, start_time=START_TIME):
    """PWL points of a start at start_level, then each level for its span, and the end time of every stair."""
    if len(spans) != len(levels):
        raise ValueError("a staircase needs one span a level")
    points = [(0.0, 0.0), (1e-6, start_level), (start_time, start_level)]
    ends, time = [], start_time
    for level, span in zip(levels, spans):
        points.append((time + EDGE, level))
        time = round(time + span, 12)
        points.append((time, level))
        ends.append(time)
    text = " ".join(f"{_value(t)} {_value(i)}" for t, i in points)
    return f"pwl({text})", ends


def _common(title, header, netlist, temperature):
    # The last .temp holds, so this one overrides the corner's in the header.
    return (f"{title}\n"
            f".include {header}\n"
            f".temp {temperature:g}\n"
            f".include {netlist}\n")


def shunt_deck(header, netlist, temperature, code, stimulus, end):
    """Shunt alone at one code and temperature, fed by a staircase of input current."""
    # A largest step of 1 us stalls the kit's models at start-up at ff_cold, while 500 ns holds and
    # runs twice as fast as 200 ns with the same stair levels.
    return (_common(f"PARCEL model fit: shunt alone at code {code}, {temperature:g} C", header, netlist, temperature)
            + f".include {ROOT / 'benches' / 'code_pins.inc'}\n"
            + f".param code={code}\n"
            + f".include {ROOT / 'model' / 'shunt_alone.inc'}\n"
            + f"Iinput 0 input {stimulus}\n"
            + ".control\n"
            + "set wr_singlescale\n"
            + "set wr_vecnames\n"
            + "save v(v2) v(xdut.r2top) v(ref_ok) v(temperature) i(vinput) i(vbypass) i(viref)\n"
            + f"tran 500n {_value(end)}\n"
            + "wrdata shunt.txt v(v2) v(xdut.r2top) v(ref_ok) v(temperature) i(vinput) i(vbypass) i(viref)\n"
            + ".endc\n")


SERIES_END = 150e-6


def series_deck(header, netlist, temperature):
    """Series path at its limit between held rails, at the mid code."""
    return (_common(f"PARCEL model fit: series limit at {temperature:g} C", header, netlist, temperature)
            + f".include {ROOT / 'benches' / 'code_pins.inc'}\n"
            + ".param code=32\n"
            + f".include {ROOT / 'model' / 'series_limit.inc'}\n"
            + ".control\n"
            + "set wr_singlescale\n"
            + "set wr_vecnames\n"
            + "save v(ref_ok) v(temperature) i(vseries_out) i(vrail1)\n"
            + f"tran 500n {_value(SERIES_END)}\n"
            + "wrdata series.txt v(ref_ok) v(temperature) i(vseries_out) i(vrail1)\n"
            + ".endc\n")


def circuit_stimulus(points, first_span, span):
    """Staircases of both loads behind the trim prologue; the load's own staircase runs, the other stays at zero.

    Returns the source lines and, for each load, the end time of every stair.
    """
    lines, ends = [".param lowest={rload > 100k ? 1 : 0}"], {}
    for rload, currents in sorted(points.items(), reverse=True):
        gate = "lowest" if rload > 100e3 else "(1-lowest)"
        pairs, time, stair_ends = ["0 0", "1u 0"], 1e-6, []
        for index, current in enumerate(currents):
            pairs.append(f"{_value(time + EDGE)} {{(1-trimming)*{gate}*{_value(current)}}}")
            time = round(time + (first_span if index == 0 else span), 12)
            pairs.append(f"{_value(time)} {{(1-trimming)*{gate}*{_value(current)}}}")
            stair_ends.append(time)
        lines.append(f"Istairs{int(rload / 1e3)}k 0 rect pwl({' '.join(pairs)})")
        ends[rload] = stair_ends
    return "\n".join(lines) + "\n", ends


def circuit_deck(header, netlist, top, points, first_span, span):
    """Whole circuit trimmed by the prologue at 27 C, then each load's staircase at the corner's temperature."""
    stimulus, ends = circuit_stimulus(points, first_span, span)
    loads = sorted(points, reverse=True)
    runs = []
    for index, rload in enumerate(loads):
        end = ends[rload][-1]
        if index > 0:
            runs += [f"alterparam rload={_value(rload)}", "reset", "option temp=$corner_temperature"]
        runs += [f"tran 200n {_value(end)}",
                 f"wrdata circuit_{int(rload / 1e3)}k.txt v(v2) v(xdut.ref_ok) i(vrect)"]
    deck = (f"PARCEL model bench: whole circuit trimmed at 27 C, over the input ranges at the corner's temperature\n"
            f".include {header}\n"
            f".include {netlist}\n"
            f".include {top}\n"
            f".include {ROOT / 'benches' / 'rig.inc'}\n"
            f".include {ROOT / 'benches' / 'code_pins.inc'}\n"
            f".param rload={_value(loads[0])}\n"
            f".include {ROOT / 'model' / 'circuit.inc'}\n"
            + stimulus
            + f".include {ROOT / 'benches' / 'trim.inc'}\n"
            + ".control\n"
            + "set wr_singlescale\n"
            + "set wr_vecnames\n"
            + "save v(v2) v(xdut.ref_ok) i(vrect)\n"
            + "\n".join(runs) + "\n"
            + ".endc\n")
    return deck, ends


def model_card(parameters):
    return ".model rail parcel_rail " + " ".join(f"{name}={value:.10g}" for name, value in parameters.items())


def rail_deck(osdi, parameters, instances, temperature, title):
    """The model alone: one instance and load for each point, all solved in one operating point.

    instances holds, for each point, its load resistance and the instance parameters.
    """
    # The default reltol of 1e-3 would accept an operating point a millivolt away from the solution.
    lines = [f"PARCEL model: {title}", f".temp {temperature:g}", ".option reltol=1e-7 vntol=1e-9 abstol=1e-15",
             model_card(parameters)]
    for index, (rload, settings) in enumerate(instances):
        values = " ".join(f"{name}={value:.10g}" for name, value in settings.items())
        lines.append(f"N{index} v{index} 0 rail {values}")
        lines.append(f"R{index} v{index} 0 {_value(rload)}")
    # wrdata slows down with thousands of vectors, so the rawfile carries them
    lines += [".control", f"pre_osdi {osdi}", "set filetype=ascii", "op", "write rail.raw", ".endc", ""]
    return "\n".join(lines)


def comparator_deck(header, netlist, stimulus, clock_period, end):
    """Comparator alone on a held V2, its target pin through 1 kOhm, clocked through kit inverters."""
    return (f"PARCEL spread fit: comparator offset\n"
            f".include {header}\n"
            f".include {netlist}\n"
            f".include {ROOT / 'model' / 'comparator_alone.inc'}\n"
            f"Vtarget target_source 0 {stimulus}\n"
            f"Vfire fire 0 pulse(0 1.2 {_value(clock_period / 2)} 10n 10n {_value(clock_period / 2 - 10e-9)} {_value(clock_period)})\n"
            + ".control\n"
            + "set wr_singlescale\n"
            + "set wr_vecnames\n"
            + "save v(cmp_out) v(cmp_clk) v(vtarget)\n"
            + f"tran 100n {_value(end)}\n"
            + "wrdata comparator.txt v(cmp_out) v(cmp_clk) v(vtarget)\n"
            + ".endc\n")
