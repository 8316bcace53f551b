"""cocotb cases of the relay logic, trained on the bit-by-bit model through its plant interface."""
import json
import os
import random
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, First, RisingEdge
from cocotb.utils import get_sim_time

from sarcoilrelay.logic import FLAGS

DIES = 8
BITS = 8
CODES = 64
CLOCK_NS = 2
CAL_CYCLES = 500
TRIM_CYCLES = 256
LINE_CYCLES = 336
SLOT_CYCLES = 1040
FINE_CYCLES = 160
FRAME_CYCLES = 256
TURN_CYCLES = 32
# ends of the strobe trims (the codes per UI measured again) and of the write slots, from reset
TRIMMED_CYCLES = CAL_CYCLES + DIES * TRIM_CYCLES + LINE_CYCLES
WRITE_SLOTS_CYCLES = TRIMMED_CYCLES + DIES * SLOT_CYCLES
FINE_REACH = 4
MID_TRIM = 8

OP_WRITE, OP_READ, OP_SELECT, OP_SLEEP, OP_WAKE, OP_TRAIN = 1, 2, 3, 4, 5, 6
REGISTER_FLAGS = 0x01
REGISTER_WRITE_CYCLES = 0x08
REGISTER_DIE_STATUS = 0x40
REGISTER_SILENT = 0x4F

STATE_SLEEP = 3

# hop errors outlive a case: the key holds everything the model's answer depends on
HOP_CACHE = {}


def field(vector, index, width):
    return (vector >> (index * width)) & ((1 << width) - 1)


def pack(values, width):
    vector = 0
    for index, value in enumerate(values):
        vector |= (int(value) & ((1 << width) - 1)) << (index * width)
    return vector


def signed_trim(code):
    return -(code & 31) if code & 32 else code & 31


def spans_of(passing):
    """Passing runs as [first, end) pairs, in code order."""
    spans = []
    for code, ok in enumerate(passing):
        if ok and (not spans or spans[-1][1] != code):
            spans.append([code, code + 1])
        elif ok:
            spans[-1][1] = code + 1
    return spans


def deskew_rule(passing):
    """The deskew's choice on a pass map: centre of the widest passing span, a span cut by either
    end of the range counting only its passing codes, ties to the lower codes; None with no pass.

    Spans one codes-per-UI apart are copies of one eye, so no copy is preferred for lying inside
    the range."""
    best = None
    for first, end in spans_of(passing):
        if best is None or end - first > best[1] - best[0]:
            best = (first, end)
    if best is None:
        return None
    return best[0] + (best[1] - best[0] - 1) // 2


def fine_rule(passing, code, reach=FINE_REACH):
    """The fine pass's choice: `passing` holds the codes code - reach to code + reach (False for
    one beyond the line's ends); the centre of the widest span, else the code kept."""
    if len(passing) != 2 * reach + 1:
        raise ValueError(f"fine pass map of {len(passing)} codes, not {2 * reach + 1}")
    offset = deskew_rule(passing)
    return code if offset is None else code - reach + offset


def flag_names(value):
    return [name for name, bit in FLAGS.items() if value >> bit & 1]


# (txen, rxen, sample) of one site: transmitting, receiving, neither
SITE_ROLES = {(1, 1, 0): "transmit", (0, 1, 1): "receive", (0, 0, 0): "idle"}


def site_roles(txen, rxen, sample):
    """Role of each of the three sites, or None where the enables fit no role."""
    return [SITE_ROLES.get((txen >> site & 1, rxen >> site & 1, sample >> site & 1))
            for site in range(3)]


def expected_enables(die, selected, read, asleep=(), tx_allowed=True):
    """(txen, rxen, sample) of a die outside the guard: the transmitting site keeps Rxen high with
    its samplers off, the receiving site has both, every other site neither."""
    if die in asleep:
        return 0, 0, 0
    up = die % 3
    down = (up + 2) % 3
    if die < selected:
        transmits, receives = True, True
    elif die == selected:
        transmits, receives = read, not read
    else:
        transmits, receives = False, True
    if die == 0:
        transmits, receives = transmits and not read, receives and read
    transmits = transmits and tx_allowed
    txen = int(transmits) << (down if read else up)
    sample = int(receives) << (up if read else down)
    return txen, txen | sample, sample


def live_aggressor(die, direction, codes, txen):
    """Codes of the die two past the receiver by bit, where it transmits in this direction (its
    up site for writes, its down site for reads); None where it only listens or lies beyond the
    model's dies."""
    other = die + 2 if direction == "write" else die - 2
    if not 1 <= other <= DIES:
        return None
    site = other % 3 if direction == "write" else (other + 2) % 3
    if not field(txen, other, 3) >> site & 1:
        return None
    return tuple(codes[other])


class Plant:
    """The model as the logic sees it: samplers, line flip-flops, hops and word boundaries.

    The model has dies 1 to 8. The controller's samplers are taken as offset-free and its line as
    die 1's, and the read hop into the controller is cut, since the plant interface has no die 0.
    """

    def __init__(self, dut, relay, seed=1):
        self.dut = dut
        self.relay = relay
        self.stuck = {}
        self.trims = {}
        self.conditions = ()
        rng = random.Random(seed)
        self.base_shift = [[rng.randrange(16) for _ in range(BITS)] for _ in range(DIES + 1)]
        self.span_phase = [rng.random() for _ in range(DIES + 1)]
        self.codes = None
        self.links = None
        self.hop_keys = [None] * (DIES + 1)
        self.errors_even = [[0] * BITS for _ in range(DIES + 1)]
        self.errors_odd = [[0] * BITS for _ in range(DIES + 1)]
        self.shifts = [[0] * BITS for _ in range(DIES + 1)]
        self.line_codes = [None] * (DIES + 1)
        self.line_samples = [0] * (DIES + 1)
        self.fall_samples = [0] * (DIES + 1)
        self.strobe_trims = None
        self.trim_history = []
        # pass maps that a case sets for the hops into a die, in place of the model's
        self.imposed = {}
        self.calls = 0

    def span(self, die, bit, code):
        """UI in which the bit samples at this code: the line's delay over code 0's in UIs, from a
        random phase of the die."""
        model_die = max(die, 1)
        delay = (self.relay.line("even_rise", model_die, bit, code)
                 - self.relay.line("even_rise", model_die, bit, 0))
        return int(delay / self.relay.ui + self.span_phase[die])

    # conditions go through the plant, which keeps them for its cache keys
    def set_temperature(self, celsius):
        self.relay.set_temperature(celsius)
        self.conditions += (("temperature", celsius),)

    def close_eye(self, die):
        self.relay.close_eye(die)
        self.conditions += (("closed", die),)

    def stop_strobe(self, die):
        self.relay.stop_strobe(die)
        self.conditions += (("stopped", die),)

    def running(self):
        return [1] + [int(self.relay.strobe_running(die)) for die in range(1, DIES + 1)]

    def apply_conditions(self):
        dut = self.dut
        dut.strobe_on.value = pack(self.running(), 1)
        codes = [self.relay.temperature_code(1)] + [self.relay.temperature_code(die)
                                                     for die in range(1, DIES + 1)]
        dut.temperature.value = pack(codes, 4)

    def state_key(self, die, bit):
        trims = tuple(self.trims.get((die, bit, side), 0) for side in (0, 1))
        # every die's strobe trim moves the clocks of the dies above it
        strobe = tuple(self.relay.strobe_trim(other) for other in range(1, DIES + 1))
        return (self.conditions, trims, strobe)

    def hop_errors(self, die, bit, code, code_below, direction, aggressor_code=None):
        if (die, direction) in self.imposed:
            return self.imposed[(die, direction)](bit, code, code_below, aggressor_code)
        key = (die, bit, code, code_below, direction, aggressor_code, self.state_key(die, bit))
        if key not in HOP_CACHE:
            self.calls += 1
            HOP_CACHE[key] = self.relay.bit_errors(die, bit, code, code_below, direction=direction,
                                                   aggressor_code=aggressor_code)
        return HOP_CACHE[key]

    def apply_strobe_trims(self, trims):
        """Each die's strobe_trim output into the model; True when one changed."""
        trims = [field(trims, die, 4) for die in range(DIES + 1)]
        if trims == self.strobe_trims:
            return False
        for die in range(1, DIES + 1):
            if self.strobe_trims is None or trims[die] != self.strobe_trims[die]:
                self.relay.set_strobe_trim(die, trims[die])
                if self.strobe_trims is not None:
                    self.trim_history.append((get_sim_time("ns"), die, trims[die]))
        self.strobe_trims = trims
        return True

    # muted samplers, every cycle of a calibration, so that their noise reaches the logic
    def samplers(self, mute):
        dut = self.dut
        trims = (int(dut.trim_even.value), int(dut.trim_odd.value))
        outputs = [int(dut.sampler_even.value), int(dut.sampler_odd.value)]
        for die in range(DIES + 1):
            if not mute >> die & 1:
                continue
            for bit in range(BITS):
                for side in (0, 1):
                    trim = field(trims[side], die * BITS + bit, 6)
                    if (die, bit, side) in self.stuck:
                        value = self.stuck[(die, bit, side)]
                    elif die == 0:
                        value = int(signed_trim(trim) < 0)
                    else:
                        value = self.relay.sampler_output(die, bit, "eo"[side], trim)
                        self.trims[(die, bit, side)] = trim
                    position = die * BITS + bit
                    outputs[side] = outputs[side] & ~(1 << position) | (value << position)
        dut.sampler_even.value = outputs[0]
        dut.sampler_odd.value = outputs[1]

    def update(self, codes, links, trims_changed=False):
        code = [[field(codes, die * BITS + bit, 6) for bit in range(BITS)] for die in range(DIES + 1)]
        up, down, _, txen = links

        # line flip-flops on both clock edges
        changed_line = False
        for die in range(DIES + 1):
            if code[die][0] != self.line_codes[die] or trims_changed:
                self.line_codes[die] = code[die][0]
                model_die = max(die, 1)
                if self.relay.strobe_running(model_die) or die == 0:
                    self.line_samples[die] = self.relay.line_sample(model_die, code[die][0], "rise")
                    self.fall_samples[die] = self.relay.line_sample(model_die, code[die][0], "fall")
                changed_line = True
        if changed_line:
            self.dut.line_sample.value = pack(self.line_samples, 1)
            self.dut.line_sample_fall.value = pack(self.fall_samples, 1)

        # hops into each receiving die; a hop whose launcher sweeps its own codes is seen by no
        # checker, and it is sent as all errors rather than asked of the model
        changed_hops = False
        sweeping = int(self.dut.sweeping.value)
        for die in range(1, DIES + 1):
            if up >> die & 1 and not sweeping >> (die - 1) & 1:
                aggressor = live_aggressor(die, "write", code, txen)
                key = ("write", tuple(code[die]), tuple(code[die - 1]), aggressor)
            elif down >> die & 1 and die < DIES and not sweeping >> (die + 1) & 1:
                aggressor = live_aggressor(die, "read", code, txen)
                key = ("read", tuple(code[die]), tuple(code[die + 1]), aggressor)
            elif up >> die & 1 or down >> die & 1:
                key = "unseen"
            else:
                key = None
            if key == self.hop_keys[die]:
                continue
            self.hop_keys[die] = key
            changed_hops = True
            for bit in range(BITS):
                if key is None:
                    even, odd = 0, 0
                elif key == "unseen":
                    even, odd = 64, 63
                else:
                    launcher = die - 1 if key[0] == "write" else die + 1
                    below = code[launcher][bit] if launcher != 0 else 0
                    aggressor = None if key[3] is None else key[3][bit]
                    even, odd = self.hop_errors(die, bit, code[die][bit], below, key[0], aggressor)
                self.errors_even[die][bit] = min(even, 64)
                self.errors_odd[die][bit] = min(odd, 64)
            if isinstance(key, tuple):
                trace(kind="hop", ns=get_sim_time("ns"), die=die, direction=key[0],
                      sweeping=bool(sweeping >> die & 1), codes=code[die], aggressor=key[3],
                      errors=[self.errors_even[die][bit] + self.errors_odd[die][bit]
                              for bit in range(BITS)])

        # word boundary: a random start per bit, plus one bit for each UI later that the code
        # samples
        for die in range(DIES + 1):
            for bit in range(BITS):
                later = self.span(die, bit, code[die][bit])
                self.shifts[die][bit] = min(self.base_shift[die][bit] + later, 31)
        if changed_hops:
            self.dut.hop_errors_even.value = pack([e for row in self.errors_even for e in row], 7)
            self.dut.hop_errors_odd.value = pack([e for row in self.errors_odd for e in row], 7)
        self.dut.word_shift.value = pack([s for row in self.shifts for s in row], 5)

    async def run(self):
        """Follow the logic: every cycle while a die calibrates its samplers, else on changes."""
        dut = self.dut
        watched = (dut.line_code.value_change, dut.link_up.value_change,
                   dut.link_down.value_change, dut.mute.value_change, dut.sweeping.value_change,
                   dut.strobe_trim.value_change, dut.site_txen.value_change)
        while True:
            mute = int(dut.mute.value)
            if mute:
                self.samplers(mute)
            trims_changed = self.apply_strobe_trims(int(dut.strobe_trim.value))
            codes = int(dut.line_code.value)
            links = (int(dut.link_up.value), int(dut.link_down.value), int(dut.sweeping.value),
                     int(dut.site_txen.value))
            if codes != self.codes or links != self.links or trims_changed:
                self.codes = codes
                self.links = links
                self.update(codes, links, trims_changed)
            if mute:
                await FallingEdge(dut.clk)
            else:
                await First(*watched)


class SiteMonitor:
    """Every die's site enables on every falling clock edge: cycles checked, cycles in which some
    site transmits and some site receives, and the first few faults (no role, or unknown)."""

    def __init__(self, dut):
        self.dut = dut
        self.cycles = 0
        self.transmitting = 0
        self.receiving = 0
        self.faults = 0
        self.first_faults = []

    def check(self):
        dut = self.dut
        self.cycles += 1
        try:
            vectors = [int(dut.site_txen.value), int(dut.site_rxen.value),
                       int(dut.site_sample.value)]
        except ValueError:
            vectors = None
        roles = []
        if vectors:
            for die in range(DIES + 1):
                roles += site_roles(*(field(vector, die, 3) for vector in vectors))
        if not vectors or None in roles:
            self.faults += 1
            if len(self.first_faults) < 4:
                shown = (str(dut.site_txen.value), str(dut.site_rxen.value),
                         str(dut.site_sample.value))
                self.first_faults.append(f"cycle {self.cycles}: txen, rxen, sample {shown}")
            return
        self.transmitting += "transmit" in roles
        self.receiving += "receive" in roles

    async def run(self):
        while True:
            await FallingEdge(self.dut.clk)
            self.check()


class Bench:
    """Reset, clock, plant, the site monitor and the controller's host port."""

    def __init__(self, dut, relay, seed=1):
        self.dut = dut
        self.relay = relay
        self.plant = Plant(dut, relay, seed)
        self.sites = SiteMonitor(dut)

    async def start(self):
        dut = self.dut
        dut.rst_n.value = 0
        dut.host_valid.value = 0
        dut.host_op.value = 0
        dut.host_die.value = 0
        dut.host_address.value = 0
        dut.host_data.value = 0
        dut.sampler_even.value = 0
        dut.sampler_odd.value = 0
        dut.line_sample.value = 0
        dut.line_sample_fall.value = 0
        dut.hop_errors_even.value = 0
        dut.hop_errors_odd.value = 0
        dut.word_shift.value = 0
        dut.core_in.value = 0
        dut.link_enable.value = pack([0] + [1] * DIES, 1)
        self.plant.apply_conditions()
        cocotb.start_soon(Clock(dut.clk, CLOCK_NS, unit="ns").start())
        await ClockCycles(dut.clk, 4)
        await FallingEdge(dut.clk)
        dut.rst_n.value = 1
        cocotb.start_soon(self.plant.run())
        cocotb.start_soon(self.sites.run())

    def flags(self, die):
        return field(int(self.dut.flags.value), die, 16)

    def training(self):
        return int(self.dut.training.value) & pack(self.plant.running(), 1)

    def enables(self, die):
        dut = self.dut
        return tuple(field(int(vector.value), die, 3)
                     for vector in (dut.site_txen, dut.site_rxen, dut.site_sample))

    def codes(self, die):
        return [field(int(self.dut.line_code.value), die * BITS + bit, 6) for bit in range(BITS)]

    async def wait_training(self, limit_us=60):
        for _ in range(int(limit_us * 1000 / CLOCK_NS / 100)):
            await ClockCycles(self.dut.clk, 100)
            if not self.training():
                return True
        return False

    async def command(self, op, die, address=0, data=0, wait_cycles=2000):
        """One sideband command through the controller; a read returns (silent, data)."""
        dut = self.dut
        for _ in range(wait_cycles):
            await FallingEdge(dut.clk)
            if int(dut.host_ready.value):
                break
        else:
            raise TimeoutError("the controller's sideband master stayed busy")
        dut.host_op.value = op
        dut.host_die.value = die
        dut.host_address.value = address
        dut.host_data.value = data
        dut.host_valid.value = 1
        await RisingEdge(dut.clk)
        await FallingEdge(dut.clk)
        dut.host_valid.value = 0
        if op != OP_READ:
            # the command has taken effect once the master is free again
            for _ in range(wait_cycles):
                await FallingEdge(dut.clk)
                if int(dut.host_ready.value):
                    return None
            raise TimeoutError("the controller's sideband master did not finish a command")
        for _ in range(wait_cycles):
            await RisingEdge(dut.clk)
            if int(dut.host_answer_valid.value):
                return bool(int(dut.host_answer_silent.value)), int(dut.host_answer_data.value)
        raise TimeoutError("no answer from the controller's sideband master")

    async def words_through(self, source, sink, count=48, seed=7):
        """Send distinct words from die `source` and find them at die `sink`, all bits at one lag.

        Returns (lag or None, mismatching bits)."""
        dut = self.dut
        rng = random.Random(seed)
        sent = [[rng.randrange(1, 0xFFFF) for _ in range(BITS)] for _ in range(count)]
        got = []
        for index in range(count + 16):
            await FallingEdge(dut.clk)
            words = sent[index] if index < count else [0] * BITS
            vector = int(dut.core_in.value)
            for bit in range(BITS):
                position = (source * BITS + bit) * 16
                vector = vector & ~(0xFFFF << position) | (words[bit] << position)
            dut.core_in.value = vector
            out = int(dut.core_out.value)
            got.append([field(out, sink * BITS + bit, 16) for bit in range(BITS)])
        for lag in range(1, 16):
            if all(got[i + lag] == sent[i] for i in range(8, count - 8)):
                return lag, []
        bad = [bit for bit in range(BITS)
               if not any(all(got[i + lag][bit] == sent[i][bit] for i in range(8, count - 8))
                          for lag in range(1, 16))]
        return None, bad

    def hop_codes(self, die, direction):
        """Die's trained codes and its launcher's, for writes or reads (the controller's as 0)."""
        register = self.read_codes if direction == "read" else self.write_codes
        launcher = die - 1 if direction == "write" else die + 1
        return register(die), register(launcher) if 1 <= launcher <= DIES else [0] * BITS

    def running_aggressor(self, die, direction):
        """Trained codes of the die two past the receiver where it transmits once trained, with
        the stack relaying to or from die 8; None where it does not."""
        if direction == "write":
            other = die + 2
            return self.write_codes(other) if other < DIES else None
        other = die - 2
        return self.read_codes(other) if other >= 1 else None

    def hop_check(self, dies, direction):
        """Dies whose trained codes leave errors on the model, each hop at its launcher's codes
        and the aggressor live as the trained stack runs."""
        failing = []
        for die in dies:
            own, below = self.hop_codes(die, direction)
            aggressor = self.running_aggressor(die, direction)
            for bit in range(BITS):
                live = None if aggressor is None else aggressor[bit]
                if self.plant.hop_errors(die, bit, own[bit], below[bit], direction, live) != (0, 0):
                    failing.append((die, bit))
        return failing

    def pass_map(self, die, bit, codes, below, direction, aggressor=None):
        return [0 <= code < CODES
                and self.plant.hop_errors(die, bit, code, below, direction, aggressor) == (0, 0)
                for code in codes]

    def expected_write_codes(self):
        """Quiet-eye and fine-pass codes that the rules give on the plant, die by die as the
        timeline trains them: each slot with the launcher on its quiet-eye code and a silent
        aggressor, each fine pass with the launcher re-centred and the die two above live on its
        quiet-eye code (die 8 only listens)."""
        quiet = {0: [0] * BITS}
        for die in range(1, DIES + 1):
            quiet[die] = [deskew_rule(self.pass_map(die, bit, range(CODES), quiet[die - 1][bit],
                                                    "write"))
                          for bit in range(BITS)]
            if None in quiet[die]:
                break
        fine = {0: [0] * BITS}
        for die in range(1, DIES + 1):
            if die not in quiet or None in quiet[die]:
                break
            fine[die] = []
            for bit in range(BITS):
                code = quiet[die][bit]
                live = quiet[die + 2][bit] if die + 2 < DIES and die + 2 in quiet else None
                tried = range(code - FINE_REACH, code + FINE_REACH + 1)
                passing = self.pass_map(die, bit, tried, fine[die - 1][bit], "write", live)
                fine[die].append(fine_rule(passing, code))
        return quiet, fine

    def off_centre(self, dies, direction):
        """Bits whose trained code is not the rules' choice on the plant's pass maps: for writes
        the fine pass's, for reads the quiet eye's."""
        wrong = []
        if direction == "write":
            _, fine = self.expected_write_codes()
        for die in dies:
            own, below = self.hop_codes(die, direction)
            for bit in range(BITS):
                if direction == "write":
                    wanted = fine[die][bit] if die in fine else None
                else:
                    wanted = deskew_rule(self.pass_map(die, bit, range(CODES), below[bit], "read"))
                if wanted != own[bit]:
                    wrong.append((die, bit, own[bit], wanted))
        return wrong

    def write_codes(self, die):
        codes = self.dut.dies[die].die.regs.write_codes.value
        return [field(int(codes), bit, 6) for bit in range(BITS)]

    def read_codes(self, die):
        codes = self.dut.dies[die].die.regs.read_codes.value
        return [field(int(codes), bit, 6) for bit in range(BITS)]

    def summary(self):
        dut = self.dut
        trims_even = int(dut.trim_even.value)
        trims_odd = int(dut.trim_odd.value)
        taps = int(dut.tau_tap.value)
        running = self.plant.running()
        strobe = int(dut.strobe_trim.value)
        result = {"codes": {}, "read_codes": {}, "trims": {}, "tau_tap": {}, "codes_per_ui": {},
                  "strobe_trim": {}, "flags": {}}
        for die in range(DIES + 1):
            if not running[die]:
                continue
            result["codes"][die] = self.write_codes(die)
            result["read_codes"][die] = self.read_codes(die)
            result["trims"][die] = [[field(trims_even, die * BITS + bit, 6),
                                     field(trims_odd, die * BITS + bit, 6)] for bit in range(BITS)]
            result["tau_tap"][die] = field(taps, die, 2)
            result["codes_per_ui"][die] = int(dut.dies[die].die.codes_per_ui.value)
            result["strobe_trim"][die] = field(strobe, die, 4)
            result["flags"][die] = self.flags(die)
        return result


def load_relay(path=None):
    from sarcoilrelay.relay import Relay

    return Relay.load(path or os.environ["RELAY_PARAMETERS"])


def trace(**entry):
    """One line of the training trace, when LOGIC_TRACE names a file."""
    path = os.environ.get("LOGIC_TRACE")
    if not path:
        return
    with open(path, "a") as handle:
        handle.write(json.dumps(entry) + "\n")


def record(name, passed, detail, **extra):
    """One line per case in the results file that benches/logic.py reads."""
    path = Path(os.environ["LOGIC_RESULTS"])
    entry = {"case": name, "passed": bool(passed), "detail": detail, **extra}
    with open(path, "a") as handle:
        handle.write(json.dumps(entry) + "\n")
    return bool(passed)


async def trained_bench(dut, seed=1):
    bench = Bench(dut, load_relay(), seed)
    await bench.start()
    done = await bench.wait_training()
    trace(kind="trained", ns=get_sim_time("ns"), done=done)
    return bench, done


async def training_time_us(bench):
    silent, cycles = await bench.command(OP_READ, DIES, REGISTER_WRITE_CYCLES)
    return None if silent else cycles * CLOCK_NS / 1000


def expect_flags(bench, die, wanted, unwanted):
    value = bench.flags(die)
    missing = [name for name in wanted if not value >> FLAGS[name] & 1]
    extra = [name for name in unwanted if value >> FLAGS[name] & 1]
    return missing, extra


# cases: each returns (passed, detail); several run on one trained stack to save simulation

async def write_read_case(bench):
    """Eight dies trained for writes, then reads from die 8 down, with turnarounds both ways."""
    dut = bench.dut
    problems = []
    for die in range(1, DIES + 1):
        missing, extra = expect_flags(bench, die, ["cal_done", "write_trained"],
                                      ["offset_range", "write_no_input", "write_no_pass",
                                       "write_frame", "slot_timeout"])
        if die < DIES:
            more_missing, more_extra = expect_flags(bench, die, ["read_trained"],
                                                    ["read_no_input", "read_no_pass", "read_frame"])
            missing += more_missing
            extra += more_extra
        if missing or extra:
            problems.append(f"die {die} flags: missing {missing}, unexpected {extra}")
    failing = bench.hop_check(range(1, DIES + 1), "write")
    if failing:
        problems.append(f"write hops with errors at the trained codes: {failing}")
    failing = bench.hop_check(range(1, DIES), "read")
    if failing:
        problems.append(f"read hops with errors at the trained codes: {failing}")
    wrong = bench.off_centre(range(1, DIES + 1), "write") + bench.off_centre(range(1, DIES), "read")
    if wrong:
        problems.append(f"codes off the widest span's centre (die, bit, code, centre): {wrong}")

    # a read from die 8 seen at die 1, then back to a write to die 8
    await bench.command(OP_SELECT, DIES, data=1)
    await ClockCycles(dut.clk, 2 * TURN_CYCLES)
    lag_read, bad = await bench.words_through(DIES, 1)
    if lag_read is None:
        problems.append(f"read words from die 8 not found at die 1 on bits {bad}")
    await bench.command(OP_SELECT, DIES, data=0)
    await ClockCycles(dut.clk, 2 * TURN_CYCLES)
    lag_write, bad = await bench.words_through(0, DIES)
    if lag_write is None:
        problems.append(f"write words not found at die 8 after the turnaround on bits {bad}")
    return not problems, "; ".join(problems) or (
        f"every read code at its widest span's centre and every write code at the fine pass's "
        f"choice around its own, every hop without error there with its aggressor live, read at "
        f"die 1 {lag_read} words after "
        f"die 8, write at die 8 {lag_write} words after the controller")


async def spans_case(bench):
    """Bits on different spans and word boundaries, framed onto one word, checked with other words."""
    dut = bench.dut
    problems = []
    spans = {}
    for die in range(1, DIES + 1):
        spans[die] = sorted({bench.plant.span(die, bit, code)
                             for bit, code in enumerate(bench.write_codes(die))})
        if bench.flags(die) >> FLAGS["write_frame"] & 1:
            problems.append(f"die {die} framing failed")
    boundaries = sorted({bench.plant.shifts[DIES][bit] for bit in range(BITS)})
    for die in (1, 4, DIES):
        await bench.command(OP_SELECT, die, data=0)
        await ClockCycles(dut.clk, 2 * TURN_CYCLES)
        lag, bad = await bench.words_through(0, die, seed=die)
        if lag is None:
            problems.append(f"die {die}: words not on one boundary, bits {bad}")
    several = [die for die in spans if len(spans[die]) > 1]
    if not several:
        problems.append("no die trained its bits on different spans")
    detail = (f"UI of each die's bit codes {spans}, word boundaries of die 8's bits {boundaries}, "
              f"dies with bits on different spans {several}, words checked at dies 1, 4 and 8")
    return not problems, "; ".join(problems + [detail])


async def sleep_case(bench):
    """Dies 4 to 8 put to Sleep and woken over the sideband, then a write to die 8."""
    dut = bench.dut
    problems = []
    await bench.command(OP_SELECT, DIES, data=0)
    for die in range(4, DIES + 1):
        await bench.command(OP_SLEEP, die)
    await ClockCycles(dut.clk, 10)
    states = [field(int(dut.state.value), die, 2) for die in range(DIES + 1)]
    asleep = [die for die in range(DIES + 1) if states[die] == STATE_SLEEP]
    if asleep != list(range(4, DIES + 1)):
        problems.append(f"asleep {asleep}")
    lag, _ = await bench.words_through(0, DIES)
    if lag is not None:
        problems.append("die 8 took a write while asleep")
    for die in range(4, DIES + 1):
        await bench.command(OP_WAKE, die)
    await ClockCycles(dut.clk, 2 * TURN_CYCLES)
    lag, bad = await bench.words_through(0, DIES)
    if lag is None:
        problems.append(f"write to die 8 after wake failed on bits {bad}")
    return not problems, "; ".join(problems) or f"dies 4 to 8 slept and woke, write lag {lag} words"


async def enables_case(bench):
    """Each die's site enables against the rule in writes, reads and Sleep, and the site monitor's
    count over the whole run."""
    dut = bench.dut
    problems = []
    paths = [("write to die 8", DIES, 0, ()), ("read from die 8", DIES, 1, ()),
             ("read from die 4", 4, 1, ()), ("write to die 3", 3, 0, ()),
             ("write to die 8, dies 4 to 8 asleep", DIES, 0, range(4, DIES + 1)),
             ("write to die 8 after the wake", DIES, 0, ())]
    asleep = ()
    for name, selected, read, sleeping in paths:
        await bench.command(OP_SELECT, selected, data=read)
        for die in set(sleeping) - set(asleep):
            await bench.command(OP_SLEEP, die)
        for die in set(asleep) - set(sleeping):
            await bench.command(OP_WAKE, die)
        asleep = tuple(sleeping)
        await ClockCycles(dut.clk, 2 * TURN_CYCLES)
        await FallingEdge(dut.clk)
        for die in range(DIES + 1):
            wanted = expected_enables(die, selected, read, asleep)
            got = bench.enables(die)
            if got != wanted:
                problems.append(f"{name}, die {die}: txen, rxen, sample {got} against {wanted}")
    monitor = bench.sites
    if monitor.faults:
        problems.append(f"{monitor.faults} of {monitor.cycles} cycles with a site in no role, "
                        f"first {monitor.first_faults}")
    if not monitor.transmitting or not monitor.receiving:
        problems.append(f"the monitor saw {monitor.transmitting} cycles transmitting and "
                        f"{monitor.receiving} receiving")
    return not problems, "; ".join(problems) or (
        f"nine dies' enables as the rule gives in {len(paths)} paths; in {monitor.cycles} cycles "
        f"from reset every site transmitted, received or did neither, some site transmitting in "
        f"{monitor.transmitting} and receiving in {monitor.receiving}")


def no_passing_case(bench, elapsed_us):
    """No code opens an eye at die 3: die 3 flags no pass, dies 4 to 8 no input."""
    problems = []
    for die in range(1, DIES + 1):
        if die < 3:
            missing, extra = expect_flags(bench, die, [], ["write_no_input", "write_no_pass"])
        elif die == 3:
            missing, extra = expect_flags(bench, die, ["write_no_pass"], ["write_no_input"])
        else:
            missing, extra = expect_flags(bench, die, ["write_no_input"], [])
        if missing or extra:
            problems.append(f"die {die} at {elapsed_us:.3f} us: missing {missing}, unexpected {extra}")
    return not problems, "; ".join(problems) or (
        f"die 3 no pass, dies 4 to 8 no input, all flagged by {elapsed_us:.3f} us")


async def flags_case(bench, expected):
    """Every die's flags, read over the sideband, equal the die's own and the controller's table."""
    problems = []
    for die in range(DIES + 1):
        silent, value = await bench.command(OP_READ, die, REGISTER_FLAGS)
        own = bench.flags(die)
        if silent or value != own:
            problems.append(f"die {die}: sideband {'silent' if silent else hex(value)}, own {hex(own)}")
        if die:
            silent, table = await bench.command(OP_READ, 0, REGISTER_DIE_STATUS + die)
            if silent or table != own:
                problems.append(f"controller's table for die {die}: {table:#x} against {own:#x}")
    for die, name in expected.items():
        if not bench.flags(die) >> FLAGS[name] & 1:
            problems.append(f"die {die} lacks {name}")
    shown = {die: flag_names(bench.flags(die)) for die in range(DIES + 1)}
    return not problems, "; ".join(problems) or f"nine dies' flags agree: {shown}"


# pass maps that the directed cases set on chosen hops: copies and live eyes by code
def imposed_map(even_spans, odd_spans=None, live_spans=None, errors=4):
    """A hop whose even and odd samplers pass over the given [first, end) spans of codes, with
    other spans while the aggressor is live when live_spans is given."""
    odd_spans = even_spans if odd_spans is None else odd_spans

    def inside(code, spans):
        return any(first <= code < end for first, end in spans)

    def errors_at(bit, code, code_below, aggressor_code):
        if aggressor_code is not None and live_spans is not None:
            return (0, 0) if inside(code, live_spans(bit)) else (errors, errors)
        return (0 if inside(code, even_spans(bit)) else errors,
                0 if inside(code, odd_spans(bit)) else errors)

    return errors_at


WRONG_COPY_DIE = 6
# the copy inside the range passes 16 codes on each sampler but only 12 on both together, the
# copy cut by code 0 passes 14 on both
WRONG_COPY = imposed_map(lambda bit: [(0, 14), (36, 52)], lambda bit: [(0, 14), (40, 56)])
WRONG_COPY_CODE = 6
CROSSING_DIE = 2
# dies 3 and 4: the quiet eye is 13 codes wide, the live aggressor leaves 6 codes off centre
FINE_DIES = {3: 3, 4: -4}


def fine_centre(bit):
    return 30 + bit


def fine_map(shift):
    def live(bit):
        centre = fine_centre(bit)
        return [(centre + 3, centre + 9)] if shift > 0 else [(centre - 8, centre - 2)]

    return imposed_map(lambda bit: [(fine_centre(bit) - 6, fine_centre(bit) + 7)], live_spans=live)


def crossing_phase(plant, die, bit, code):
    """Span phase that puts the word boundary's UI step between code - 1 and code."""
    relay = plant.relay
    zero = relay.line("even_rise", die, bit, 0)
    before = (relay.line("even_rise", die, bit, code - 1) - zero) / relay.ui
    after = (relay.line("even_rise", die, bit, code) - zero) / relay.ui
    return (1.0 - (before + after) / 2) % 1.0


async def wrong_copy_case(bench):
    """Die 6's copies: the inside one wider on each sampler alone, the cut one wider on both."""
    codes = bench.write_codes(WRONG_COPY_DIE)
    problems = []
    if codes != [WRONG_COPY_CODE] * BITS:
        problems.append(f"die {WRONG_COPY_DIE} codes {codes}, not the cut copy's centre "
                        f"{WRONG_COPY_CODE}")
    failing = bench.hop_check([WRONG_COPY_DIE + 1], "write")
    if failing:
        problems.append(f"die {WRONG_COPY_DIE + 1} launched from the cut copy errs on {failing}")
    return not problems, "; ".join(problems) or (
        f"die {WRONG_COPY_DIE} took code {WRONG_COPY_CODE} on every bit, the centre of the copy "
        f"passing codes 0 to 13 on both samplers, over the copy inside the range (codes 36 to 55 "
        f"on either sampler, 40 to 51 on both), and die {WRONG_COPY_DIE + 1} trained on it")


async def crossing_case(bench, crossing):
    """Die 2's bit 0 eye, with the word boundary stepping by one UI at its centre."""
    code, centre, eye = crossing
    problems = []
    got = bench.write_codes(CROSSING_DIE)[0]
    if got != centre:
        problems.append(f"die {CROSSING_DIE} bit 0 at code {got}, not the eye's centre {centre}")
    spans = sorted({bench.plant.span(CROSSING_DIE, 0, near) for near in eye})
    if len(spans) < 2:
        problems.append(f"the eye {eye[0]} to {eye[-1]} lies in one UI {spans}")
    failing = bench.hop_check([CROSSING_DIE], "write")
    if failing:
        problems.append(f"hops with errors at die {CROSSING_DIE}: {failing}")
    return not problems, "; ".join(problems) or (
        f"die {CROSSING_DIE} bit 0 took code {got}, the centre of its eye at codes {eye[0]} to "
        f"{eye[-1]}, across the word boundary's step from UI {spans[0]} to {spans[-1]} at code "
        f"{code}")


async def fine_case(bench, quiet):
    """Dies 3 and 4 re-centred by the fine pass against their live aggressors."""
    problems = []
    moved = {}
    for die, shift in FINE_DIES.items():
        wanted_quiet = [fine_centre(bit) for bit in range(BITS)]
        # the live eye meets the reach of four codes on its near side
        wanted = [centre + (3 if shift > 0 else -4) for centre in wanted_quiet]
        if quiet[die] != wanted_quiet:
            problems.append(f"die {die} quiet-eye codes {quiet[die]}, not {wanted_quiet}")
        final = bench.write_codes(die)
        if final != wanted:
            problems.append(f"die {die} codes {final} after the fine pass, not {wanted}")
        moved[die] = sorted({a - b for a, b in zip(final, quiet[die])})
    failing = bench.hop_check(range(1, DIES + 1), "write")
    if failing:
        problems.append(f"write hops with errors, aggressors live: {failing}")
    return not problems, "; ".join(problems) or (
        f"the fine pass moved dies 3 and 4 by {moved[3]} and {moved[4]} codes from their quiet-eye "
        f"codes, and every write hop is without error with its aggressor live")


async def trim_order_case(bench):
    """The strobe trims at the fast corner: turns from die 1 up, each balanced, die 8's duty."""
    plant = bench.plant
    relay = plant.relay
    period = 2 * relay.ui
    step = (relay.parameters.trim_delays[-1] - relay.parameters.trim_delays[0]) / 15
    problems = []
    turns = {}
    for ns, die, code in plant.trim_history:
        turns.setdefault(die, []).append(ns)
    order = sorted(turns, key=lambda die: turns[die][0])
    if order != list(range(1, DIES + 1)):
        problems.append(f"trim turns in the order {order}")
    for die in range(2, DIES + 1):
        if die in turns and die - 1 in turns and turns[die][0] <= turns[die - 1][-1]:
            problems.append(f"die {die} trimmed while die {die - 1} still did")
    errors = {}
    for die in range(1, DIES + 1):
        high = relay.strobe_duty(die) * period
        errors[die] = round(float(high - period / 2) * 1e12, 2)
        if abs(high - period / 2) > step:
            problems.append(f"die {die} high time {errors[die]} ps from half a period")
        if bench.flags(die) >> FLAGS["strobe_trim"] & 1:
            problems.append(f"die {die} flags its strobe trim")
    if field(int(bench.dut.strobe_trim.value), 0, 4) != MID_TRIM:
        problems.append("the controller's trim left mid-code")
    duty = relay.strobe_duty(DIES) * 100
    if abs(duty - 50) > 3:
        problems.append(f"die 8 duty {duty:.2f} %")
    trims = [relay.strobe_trim(die) for die in range(1, DIES + 1)]
    return not problems, "; ".join(problems) or (
        f"dies 1 to 8 trimmed in turn to codes {trims}; high time less half a period "
        f"{list(errors.values())} ps (trim step {step * 1e12:.2f} ps), die 8 duty {duty:.2f} % "
        f"(model, {relay.parameters.corner})")


@cocotb.test()
async def train(dut):
    """Training only: codes, trims, taps and flags for sarcoilrelay.logic.train."""
    bench, done = await trained_bench(dut)
    microseconds = await training_time_us(bench)
    passed = done and microseconds is not None
    record("train", passed, "training finished" if passed else "training did not finish",
           training_us=microseconds, summary=bench.summary(), model_calls=bench.plant.calls)
    assert passed


async def directed_training(bench):
    """Train with the directed hops set: the wrong copy at die 6, dies 3 and 4 moved by their live
    aggressors, and die 2's bit 0 word boundary stepping at its eye's centre, which is placed once
    die 1 has found its codes. Returns (done, crossing, quiet-eye codes of dies 3 and 4)."""
    dut = bench.dut
    plant = bench.plant
    plant.imposed[(WRONG_COPY_DIE, "write")] = WRONG_COPY
    for die, shift in FINE_DIES.items():
        plant.imposed[(die, "write")] = fine_map(shift)
    await bench.start()

    await ClockCycles(dut.clk, TRIMMED_CYCLES + SLOT_CYCLES - 4)
    below = field(int(dut.dies[CROSSING_DIE - 1].die.found_codes.value), 0, 6)
    passing = bench.pass_map(CROSSING_DIE, 0, range(CODES), below, "write")
    centre = deskew_rule(passing)
    crossing = None
    if centre is not None:
        eye = next(range(first, end) for first, end in spans_of(passing) if first <= centre < end)
        step_code = max(centre, 1)
        plant.span_phase[CROSSING_DIE] = crossing_phase(plant, CROSSING_DIE, 0, step_code)
        crossing = (step_code, centre, eye)

    # the quiet-eye codes, before the fine pass of die 3
    await ClockCycles(dut.clk, WRITE_SLOTS_CYCLES - TRIMMED_CYCLES - SLOT_CYCLES + 8)
    quiet = {die: bench.write_codes(die) for die in FINE_DIES}
    done = await bench.wait_training()
    trace(kind="trained", ns=get_sim_time("ns"), done=done)
    return done, crossing, quiet


@cocotb.test()
async def trained_stack(dut):
    """Cases 1, 6, 4, the site enables and the directed hops in turn on one stack trained on the
    typical model."""
    bench = Bench(dut, load_relay(), seed=5)
    done, crossing, quiet = await directed_training(bench)
    microseconds = await training_time_us(bench)
    results = []
    for name, case in (("write_read_training", write_read_case), ("spans_and_framing", spans_case),
                       ("sleep_and_wake", sleep_case), ("site_enables", enables_case),
                       ("wrong_copy", wrong_copy_case), ("ui_crossing", crossing_case),
                       ("fine_pass", fine_case)):
        if not done:
            passed, detail = False, "training did not finish"
        elif case is crossing_case:
            passed, detail = (await case(bench, crossing) if crossing
                              else (False, f"die {CROSSING_DIE} bit 0 shows no eye"))
        elif case is fine_case:
            passed, detail = await case(bench, quiet)
        else:
            passed, detail = await case(bench)
        results.append(record(name, passed, detail, training_us=microseconds))
    assert all(results)


@cocotb.test()
async def faulty_stack(dut):
    """Cases 2 and 5: no eye at die 3, a sampler beyond its trim at die 5, flags over the sideband."""
    bench = Bench(dut, load_relay())
    bench.plant.close_eye(3)
    bench.plant.stuck[(5, 2, 1)] = 1
    await bench.start()
    cycles = WRITE_SLOTS_CYCLES + 2
    await ClockCycles(dut.clk, cycles)
    passed, detail = no_passing_case(bench, cycles * CLOCK_NS / 1000)
    results = [record("no_passing_code", passed, detail)]
    done = await bench.wait_training()
    await ClockCycles(dut.clk, 12 * 600)
    expected = {3: "write_no_pass", 4: "write_no_input", 5: "offset_range", 8: "write_no_input"}
    passed, detail = await flags_case(bench, expected) if done else (False, "training did not finish")
    results.append(record("flags_over_sideband", passed, detail))
    assert all(results)


@cocotb.test()
async def offset_out_of_range(dut):
    """Case 3: a sampler whose offset lies beyond the trim range is flagged, and only its die."""
    bench = Bench(dut, load_relay())
    # the muted output of die 5, bit 2, odd stays high at every trim
    bench.plant.stuck[(5, 2, 1)] = 1
    await bench.start()
    await ClockCycles(dut.clk, CAL_CYCLES + 10)
    problems = []
    for die in range(DIES + 1):
        flagged = bool(bench.flags(die) >> FLAGS["offset_range"] & 1)
        if flagged != (die == 5):
            problems.append(f"die {die} offset flag {int(flagged)}")
    silent, value = await bench.command(OP_READ, 5, REGISTER_FLAGS)
    if silent or not value >> FLAGS["offset_range"] & 1:
        problems.append("die 5's offset flag not read over the sideband")
    passed = record("offset_out_of_range", not problems, "; ".join(problems) or
                    "die 5 flagged alone, and read so over the sideband")
    assert passed


@cocotb.test()
async def temperature_retraining(dut):
    """Case 7: trained cold, run hot; the temperature code moves, the stack retrains, no errors."""
    begun = get_sim_time("us")
    bench = Bench(dut, load_relay())
    bench.plant.set_temperature(0.0)
    await bench.start()
    done = await bench.wait_training()
    problems = [] if done else ["cold training did not finish"]
    cold = {die: bench.write_codes(die) for die in range(1, DIES + 1)}
    bench.plant.set_temperature(95.0)
    bench.plant.apply_conditions()
    stale = bench.hop_check(range(1, DIES + 1), "write")

    # the master polls one die every 2 us and starts a retraining
    for _ in range(400):
        await ClockCycles(dut.clk, 100)
        if bench.training():
            break
    else:
        problems.append("no retraining started")
    started_us = get_sim_time("us") - begun
    started_ns = get_sim_time("ns")
    done = await bench.wait_training()
    if not done:
        problems.append("hot training did not finish")
    hot = {die: bench.write_codes(die) for die in range(1, DIES + 1)}
    failing = bench.hop_check(range(1, DIES + 1), "write") + bench.hop_check(range(1, DIES), "read")
    if failing:
        problems.append(f"hops with errors after retraining: {failing}")
    moved = sum(a != b for die in cold for a, b in zip(cold[die], hot[die]))
    retrimmed = sorted({die for ns, die, _ in bench.plant.trim_history if ns >= started_ns - 100})
    if retrimmed != list(range(1, DIES + 1)):
        problems.append(f"strobe trims redone on dies {retrimmed} only")
    passed = record("temperature_retraining", not problems, "; ".join(problems) or
                    f"{len(stale)} of 64 write hops erred at the cold codes once hot; retraining "
                    f"started {started_us:.1f} us after reset, redid every die's strobe trim "
                    f"and moved {moved} write codes")
    assert passed


@cocotb.test()
async def strobe_stopped(dut):
    """Case 8: die 3 relays no strobe, so dies 4 to 8 are silent on the sideband and reported so."""
    bench = Bench(dut, load_relay())
    bench.plant.stop_strobe(4)
    await bench.start()
    done = await bench.wait_training()
    problems = [] if done else ["training of dies 1 to 3 did not finish"]
    await ClockCycles(dut.clk, 12 * 600)
    for die in range(1, DIES + 1):
        silent, _ = await bench.command(OP_READ, die, REGISTER_FLAGS)
        if silent != (die >= 4):
            problems.append(f"die {die} {'silent' if silent else 'answered'}")
    silent, value = await bench.command(OP_READ, 0, REGISTER_SILENT)
    wanted = sum(1 << die for die in range(4, DIES + 1))
    if silent or value != wanted:
        problems.append(f"controller's silent map {value:#x} against {wanted:#x}")
    passed = record("strobe_stopped", not problems, "; ".join(problems) or
                    "dies 4 to 8 silent to the host and in the controller's silent map")
    assert passed


@cocotb.test()
async def trim_order(dut):
    """The strobe trims on the fast model, up to the codes per UI measured again."""
    bench = Bench(dut, load_relay(Path(__file__).resolve().parent.parent / "tests" / "cases"
                                  / "relay_fast.json"))
    await bench.start()
    await ClockCycles(dut.clk, TRIMMED_CYCLES + 4)
    passed, detail = await trim_order_case(bench)
    assert record("strobe_trim_order", passed, detail)
