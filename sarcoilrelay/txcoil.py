"""Driver-and-coil decks and figures: pulse width per tap, a lone pulse, then PRBS7."""
import numpy as np

from . import deck, lane, measure, prbs
from .spice import ROOT, require_end
from .spice import run_stalled_again as run

TAPS = 4
TAU_TARGET = 50e-12
TAP_BITS = 12
SETTLE_BITS = 8
MEASURED_BITS = 127
ISOLATED_GAP = 750e-12       # the lone pulse has this long to itself
RAMP = 300e-12               # supplies rise from 0 V, so the operating point is the trivial one
FIRST_RISE = 700e-12
CHANNEL = ROOT / "spice/channel/lane_ch.sp"
# die 0 site a drives die 1 site a; the coils nested with them idle with their own cells
SITES = {"tx": "dq0at", "rx": "dq1ar", "idle_rx": "dq0ar", "idle_tx": "dq1at"}


# measurements

def clock_edges(time, clock, vdd):
    """Rising and falling clock edges in time order, with True for a rising one."""
    rising = measure.edges(time, clock, vdd / 2, rising=True)
    falling = measure.edges(time, clock, vdd / 2, rising=False)
    times = np.concatenate([rising, falling])
    kinds = np.concatenate([np.ones(len(rising), bool), np.zeros(len(falling), bool)])
    order = np.argsort(times)
    return times[order], kinds[order]


def pulses(time, up, dn, edge_times, vdd, window, missing=False):
    """The pulse that each clock edge launched: (on up, start, width).

    Every edge must launch exactly one pulse, on one output, starting within `window` of the
    edge and ending before the next edge's pulse starts; anything else raises ValueError. With
    `missing`, an edge that launched none gives None instead.
    """
    spans = {}
    for name, wave in (("up", up), ("dn", dn)):
        spans[name] = (measure.edges(time, wave, vdd / 2, rising=True),
                       measure.edges(time, wave, vdd / 2, rising=False))
    found = []
    for index, edge in enumerate(edge_times):
        hits = []
        for name, (starts, ends) in spans.items():
            for start in starts[(starts > edge) & (starts < edge + window)]:
                after = ends[ends > start]
                if len(after) == 0:
                    raise ValueError(f"edge {index}: {name} pulse at {start:.4g} s never ends")
                hits.append((name == "up", start, after[0] - start))
        if not hits and missing:
            found.append(None)
            continue
        if len(hits) != 1:
            names = ", ".join("up" if hit[0] else "dn" for hit in hits) or "none"
            raise ValueError(f"edge {index} at {edge:.4g} s launched {len(hits)} pulses ({names})")
        found.append(hits[0])
    launched = [hit for hit in found if hit is not None]
    for index in range(1, len(launched)):
        if launched[index - 1][1] + launched[index - 1][2] >= launched[index][1]:
            raise ValueError(f"pulses of edges {index - 1} and {index} overlap")
    return found


def width_figures(found, edge_times, rising):
    """Mean width, and even less odd width and launch delay, in seconds."""
    widths = np.array([width for _, _, width in found])
    delays = np.array([start for _, start, _ in found]) - np.asarray(edge_times)
    rising = np.asarray(rising, bool)
    if len(widths) != len(rising) or rising.all() or not rising.any():
        raise ValueError("need one pulse per edge, from both clock edges")
    return (float(np.mean(widths)),
            float(np.mean(widths[rising]) - np.mean(widths[~rising])),
            float(np.mean(delays[rising]) - np.mean(delays[~rising])))


def nearest_tap(widths, target=TAU_TARGET):
    widths = np.asarray(widths, dtype=float)
    if widths.size == 0 or not np.all(np.isfinite(widths)):
        raise ValueError("no tap widths")
    return int(np.argmin(np.abs(widths - target)))


def residual(time, current, instants, peak):
    """Largest coil current at the given instants, as a fraction of peak."""
    if peak <= 0:
        raise ValueError("peak current must be positive")
    instants = np.asarray(instants, dtype=float)
    if instants.size == 0 or instants.min() < time[0] or instants.max() > time[-1]:
        raise ValueError("instants fall outside the waveform")
    return float(np.max(np.abs(np.interp(instants, time, current))) / peak)


def spread(lobes):
    lobes = np.asarray(lobes, dtype=float)
    if lobes.size == 0 or lobes.min() <= 0:
        raise ValueError("every first lobe must have the bit's sign")
    return float(lobes.max() / lobes.min())


def energy_per_bit(time, power, begin, end, bits):
    if bits <= 0 or end <= begin:
        raise ValueError("need a positive span and bit count")
    window = (time >= begin) & (time <= end)
    return float(np.trapezoid(power[window], time[window]) / bits)


def bridge_gates(raw):
    """The bridge's low- and high-side gate waveforms of the up (True) and dn (False) diagonals."""
    return {up: tuple(raw[f"v(xbridge.{'up' if up else 'dn'}_{kind}_gate)"] for kind in ("low", "high"))
            for up in (True, False)}


def drive_starts(time, found, gates, vdd, ui):
    """When each pulse's bridge first acts: its low-side gate rising or high-side gate falling.

    gates maps True (up) and False (dn) to the (low gate, high gate) waveforms.
    """
    starts = []
    for up, start, _ in found:
        low, high = gates[up]
        rise = measure.edges(time, low, vdd / 2, rising=True)
        fall = measure.edges(time, high, vdd / 2, rising=False)
        moves = np.concatenate([rise[(rise > start) & (rise < start + ui)],
                                fall[(fall > start) & (fall < start + ui)]])
        if len(moves) == 0:
            raise ValueError(f"the pulse at {start:.4g} s never switches the bridge")
        starts.append(moves.min())
    return np.array(starts)


# decks

def stimulus(tag, corner, bits, first_rise, isolated, supply, period=None):
    """Clock and half-rate data through kit buffers, and the bits in the order they leave.

    Each bit changes 30 ps after the opposite clock edge, as the SR latches hand them over.
    With isolated, a lone rising edge sends a one first and the clock then rests high for
    ISOLATED_GAP before the bits follow.
    """
    period = period or 2 * corner.ui
    vdd, edge = corner.vdd, 15e-12
    sent = ([1] if isolated else []) + [int(bit) for bit in bits]
    times, values = [0.0], [0.0]
    t = first_rise
    if isolated:
        times += [t, t + edge, t + ISOLATED_GAP, t + ISOLATED_GAP + edge]
        values += [0.0, vdd, vdd, 0.0]
        t += ISOLATED_GAP + period / 2
    regular = t
    stop = t + (len(sent) // 2 + 2) * period
    while t < stop:
        times += [t, t + edge, t + period / 2, t + period / 2 + edge]
        values += [0.0, vdd, vdd, 0.0]
        t += period
    text = deck.pwl(f"vclk_{tag}", f"clks_{tag}", "0", times, values)

    even, odd = sent[0::2], sent[1::2]
    if isolated:
        # the lone rise sends even[0], the fall after the gap odd[0]
        even_change, odd_change = regular - period / 2 + 30e-12, regular + 30e-12
    else:
        even_change, odd_change = regular + period / 2 + 30e-12, regular + period + 30e-12
    text += deck.bit_pwl(f"vde_{tag}", f"des_{tag}", "0", even, even_change, period, vdd)
    text += deck.bit_pwl(f"vdo_{tag}", f"dos_{tag}", "0", odd, odd_change, period, vdd)
    for source, net in (("clks", f"clk_{tag}"), ("des", f"de_{tag}"), ("dos", f"do_{tag}")):
        text += f"xb{source}_{tag} 0 {supply} {source}_{tag} {net} BUFx4_ASAP7_75t_L\n"
    return text, stop, sent


def die_supply(tag, corner):
    """Bond wire and package into on-die decoupling, bypassed while the supply rises."""
    release = RAMP + 200e-12
    gate = f"50*(1-tanh((time-{release * 1e12:.0f}p)/30p))"
    return (deck.supply_ramp(f"vpk_{tag}", f"pk_{tag}", "0", corner.vdd, RAMP)
            + f"lbw_{tag} pk_{tag} bw_{tag} 1n\n"
            f"rbw_{tag} bw_{tag} vdd_{tag} {{0.2*res_scale}}\n"
            f"cdec_{tag} vdd_{tag} dc_{tag} {{100p*cap_scale}}\n"
            f"rdec_{tag} dc_{tag} 0 {{0.05*res_scale}}\n"
            f"bby_{tag} pk_{tag} vdd_{tag} i=v(pk_{tag},vdd_{tag})*{gate}\n")


def driver_supply(corner):
    return deck.supply_ramp("vdriver", "vdriver", "0", corner.vdd, RAMP)


def tap_deck(corner, cells):
    """Every tap at once, each transmitter into its own copy of the Tx coil.

    The clock runs at half rate here, so that a tap far too long for the corner still gives
    one pulse an edge and can be measured.
    """
    bits = prbs.prbs7(TAP_BITS, 5)
    text = f"tx pulse width per tap, {corner.name}\n{corner.header}{cells}{lane.OPTIONS}"
    text += driver_supply(corner)
    stop = 0.0
    for tap in range(TAPS):
        tag = f"t{tap}"
        part, stop, _ = stimulus(tag, corner, bits, FIRST_RISE, False, "vdriver", 4 * corner.ui)
        ties = " ".join(f"vdd_{tag}" if (tap >> bit) & 1 else "0" for bit in (1, 0))
        text += part + die_supply(tag, corner)
        text += (f"xpulse_{tag} de_{tag} do_{tag} clk_{tag} vdriver {ties} up_{tag} dn_{tag}"
                 f" vdd_{tag} 0 tx_pulse\n"
                 f"xbridge_{tag} up_{tag} dn_{tag} vdriver cp_{tag} cn_{tag} vdd_{tag} 0"
                 f" tx_hbridge\n"
                 f"cpp_{tag} cp_{tag} 0 {{15f*cap_scale}}\ncpn_{tag} cn_{tag} 0 {{15f*cap_scale}}\n"
                 f"rcp_{tag} cp_{tag} cl_{tag} {{2.13*res_scale}}\n"
                 f"lc_{tag} cl_{tag} cm_{tag} 2.2n\n"
                 f"rcn_{tag} cm_{tag} cn_{tag} {{2.13*res_scale}}\n")
    saves = " ".join(f"v(clk_t{tap}) v(up_t{tap}) v(dn_t{tap})" for tap in range(TAPS))
    text += f".save {saves}\n.tran 1p {stop * 1e12:.1f}p 0 2p\n.end\n"
    return text, stop


def main_deck(corner, cells, tap, bits):
    """The chosen tap into the lane channel: a lone pulse, then the bits."""
    ports = lane.channel_ports(CHANNEL)
    wanted = {f"{SITES[role]}_{end}": f"{role}_{end}" for role in SITES for end in ("p", "n", "mp", "mn")}
    nets = [wanted.get(port, "0" if port.startswith("sub") else f"open_{port}") for port in ports]
    text = f"tx driver and coil, {corner.name}, tap {tap}\n{corner.header}{cells}{lane.OPTIONS}"
    text += f".include {CHANNEL}\n"
    text += driver_supply(corner) + die_supply("die", corner)
    text += "vm_bridge vdd_die vdd_bridge 0\nvm_pulse vdd_die vdd_pulse 0\n"
    part, stop, sent = stimulus("m", corner, bits, FIRST_RISE, True, "vdriver")
    ties = " ".join("vdd_pulse" if (tap >> bit) & 1 else "0" for bit in (1, 0))
    text += part
    text += (f"xpulse de_m do_m clk_m vdriver {ties} up dn vdd_pulse 0 tx_pulse\n"
             "xbridge up dn vdriver coil_p coil_n vdd_bridge 0 tx_hbridge\n"
             "vsense_p coil_p tx_p 0\nvsense_n coil_n tx_n 0\n"
             "xfront rx_p rx_n rx_mp rx_mn vdriver rx_in_p rx_in_n vdriver 0 rx_frontend\n"
             "xidle_rx idle_rx_p idle_rx_n idle_rx_mp idle_rx_mn vdriver idle_in_p idle_in_n"
             " vdriver 0 rx_frontend\n"
             "xidle_tx 0 0 0 idle_tx_p idle_tx_n vdriver 0 tx_hbridge\n")
    text += "xchannel " + " ".join(nets) + " lane_ch\n"
    gates = " ".join(f"v(xbridge.{side}_{kind}_gate)"
                     for side in ("up", "dn") for kind in ("low", "high"))
    idle = " ".join(f"v(idle_rx_{end})" for end in ("p", "n", "mp", "mn"))
    text += (f".save v(clk_m) v(up) v(dn) v(vdd_die) v(coil_p) v(coil_n) v(rx_p) v(rx_n) {gates}"
             f" i(vm_bridge) i(vm_pulse) i(vsense_p) i(vsense_n) @l.xchannel.l{SITES['tx']}[i] {idle}\n")
    text += f".tran 1p {stop * 1e12:.1f}p 0 1p\n.end\n"
    return text, stop, sent


# figures

def tap_figures(raw, corner, missing=False):
    """Pulse width of every tap and the tap nearest TAU_TARGET.

    With `missing`, a tap at which some clock edge launched no pulse gets the mean width of those
    it launched (zero if none) and its count of missing pulses, so that a driver too short to
    switch the bridge still reads as a width; without it, a missing pulse raises ValueError.
    """
    time, figures, widths = raw["time"], {}, []
    for tap in range(TAPS):
        edges, rising = clock_edges(time, raw[f"v(clk_t{tap})"], corner.vdd)
        edges, rising = edges[4:-2], rising[4:-2]
        found = pulses(time, raw[f"v(up_t{tap})"], raw[f"v(dn_t{tap})"], edges, corner.vdd,
                       2 * corner.ui, missing=missing)
        launched = [hit for hit in found if hit is not None]
        if len(launched) == len(found):
            width, _, _ = width_figures(found, edges, rising)
        else:
            width = float(np.mean([hit[2] for hit in launched])) if launched else 0.0
        widths.append(width)
        figures[f"tau_tap{tap}_ps"] = width * 1e12
        figures[f"tau_tap{tap}_missing"] = len(found) - len(launched)
    return figures, nearest_tap(widths)


def coil_figures(raw, corner, sent):
    time, vdd, ui = raw["time"], corner.vdd, corner.ui
    current = raw[f"i(@l.xchannel.l{SITES['tx']}[i])"]
    edges, rising = clock_edges(time, raw["v(clk_m)"], vdd)
    if len(edges) < len(sent):
        raise ValueError(f"{len(edges)} clock edges for {len(sent)} bits")
    edges, rising = edges[:len(sent)], rising[:len(sent)]
    found = pulses(time, raw["v(up)"], raw["v(dn)"], edges, vdd, ui)
    if [int(hit[0]) for hit in found] != sent:
        raise ValueError("the pulses do not follow the bits sent")
    measured = slice(1 + SETTLE_BITS, len(found))
    tau, width_skew, launch_skew = width_figures(found[measured], edges[measured], rising[measured])

    starts = drive_starts(time, found, bridge_gates(raw), vdd, ui)
    lone = (time > starts[0]) & (time < starts[0] + ISOLATED_GAP)
    lone_peak = float(np.max(np.abs(current[lone])))
    span = (time >= starts[measured][0]) & (time <= starts[-1] + ui)
    peak = float(np.max(np.abs(current[span])))

    # first lobes at the receiver, signed so that a right bit is positive
    rx = raw["v(rx_p)"] - raw["v(rx_n)"]
    expected = np.array(sent[measured])
    delay = measure.flight_delay(time, rx, edges[measured], expected, search=(0.0, 2 * ui))
    lobes = measure.first_lobe_peaks(time, rx, edges[measured], expected, delay=delay)
    sign = 1.0 if np.median(lobes) > 0 else -1.0
    lobes = sign * lobes
    # the lone pulse has no lobe beside it, so its own peak is read over a wide window
    lone_lobe = measure.first_lobe_peaks(time, sign * rx, edges[:2], [1, 0], delay=delay,
                                         width=0.4 * ui)[0]
    tail = (time > edges[0] + delay + ui / 2) & (time < edges[0] + ISOLATED_GAP)

    # the coil's share is what flows into its terminals; what it hands back to the idle path,
    # the switch junctions and the supply counts against the switches
    begin, end = edges[1 + SETTLE_BITS], edges[len(found) - 1]
    count = len(found) - 2 - SETTLE_BITS
    die = raw["v(vdd_die)"]
    supply = die * (raw["i(vm_bridge)"] + raw["i(vm_pulse)"])
    into_coil = raw["v(coil_p)"] * raw["i(vsense_p)"] + raw["v(coil_n)"] * raw["i(vsense_n)"]
    coil_energy = energy_per_bit(time, np.maximum(into_coil, 0.0), begin, end, count)
    return {
        "tau_ps": tau * 1e12,
        "width_skew_ps": width_skew * 1e12,
        "launch_skew_ps": launch_skew * 1e12,
        "residual_pct": 100 * residual(time, current, starts[measured][1:], peak),
        "lone_residual_pct": 100 * residual(time, current, [starts[0] + ui], lone_peak),
        "peak_ma": peak * 1e3,
        "lobe_mv": lone_lobe * 1e3,
        "lobe_min_mv": lobes.min() * 1e3,
        "lobe_max_mv": lobes.max() * 1e3,
        "spread": spread(lobes),
        "tail_ratio": float(np.max(np.abs(rx[tail]))) / lone_lobe,
        "energy_coil_pj": coil_energy * 1e12,
        "energy_switch_pj": (energy_per_bit(time, supply, begin, end, count) - coil_energy) * 1e12,
        "supply_min_mv": float(np.min(die[(time >= begin) & (time <= end)])) * 1e3,
    }


def ring_figures(raw, corner):
    """The damped idle nested coil after the lone pulse: its largest swing while the pulse drives
    it, and the largest left from one UI after the bridge starts driving to the next pulse."""
    time, vdd, ui = raw["time"], corner.vdd, corner.ui
    edges, _ = clock_edges(time, raw["v(clk_m)"], vdd)
    found = pulses(time, raw["v(up)"], raw["v(dn)"], edges[:2], vdd, ui)
    start, next_start = drive_starts(time, found, bridge_gates(raw), vdd, ui)
    whole = raw["v(idle_rx_p)"] - raw["v(idle_rx_n)"]
    gap = raw["v(idle_rx_mp)"] - raw["v(idle_rx_mn)"]
    peak, left = idle_swing(time, whole, start, next_start, ui)
    split, _ = idle_swing(time, gap, start, next_start, ui)
    return {"idle_peak_mv": 1e3 * peak, "idle_left_mv": 1e3 * left, "split_peak_mv": 1e3 * split}


def idle_swing(time, wave, start, next_start, ui):
    """Largest magnitude from start to next_start, and from one UI after start to next_start."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if len(time) != len(wave) or not np.all(np.isfinite(wave)):
        raise ValueError("idle coil waveform is missing or garbled")
    if next_start - start < 2 * ui or start < time[0] or next_start > time[-1]:
        raise ValueError("the lone pulse has no quiet bit after it inside the waveform")
    drive = (time > start) & (time < next_start)
    after = (time > start + ui) & (time < next_start)
    return float(np.max(np.abs(wave[drive]))), float(np.max(np.abs(wave[after])))


def tap_widths(corner, cells, folder):
    """Pulse width of every tap at this corner, and the tap nearest TAU_TARGET."""
    text, stop = tap_deck(corner, cells)
    raw = run(text, folder, "taps")
    require_end(raw, stop, "taps")
    figures, tap = tap_figures(raw, corner)
    return tap, [figures[f"tau_tap{index}_ps"] * 1e-12 for index in range(TAPS)]

