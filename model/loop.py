"""Integer twin of the slice logic in rtl/, register for register and cycle for cycle."""

CODES = 64
EDGE_SPACING = 16

PHASE_FRACTION = 16
NARROW_FRACTION_BITS = 3
PROPORTIONAL_LOW_BITS = 5
INTEGRATOR_LIMIT = 16777

SETTLE_WORDS = 64
ACQUIRE_WORDS = 1024
CHECK_WORDS = 2048
CHECK_WINDOW = 128
LOS_WORDS = 64
COUNT_STAGES = 4
WORD_BITS = 16
COUNT_MAX = 0xFFFF

SETTLE, ACQUIRE, CHECK, TRACK, FAIL = range(5)
STATE_NAMES = {SETTLE: "SETTLE", ACQUIRE: "ACQUIRE", CHECK: "CHECK", TRACK: "TRACK", FAIL: "FAIL"}

CAUSE_NONE = 0
CAUSE_NO_VOTES = 1
CAUSE_ONE_SIDED = 2
CAUSE_ERRORS = 3
CAUSE_FEW_TRANSITIONS = 4
CAUSE_LOSS_OF_SIGNAL = 5
CAUSE_NAMES = {
    CAUSE_NONE: "none",
    CAUSE_NO_VOTES: "no_votes",
    CAUSE_ONE_SIDED: "one_sided_votes",
    CAUSE_ERRORS: "check_errors",
    CAUSE_FEW_TRANSITIONS: "few_transitions",
    CAUSE_LOSS_OF_SIGNAL: "loss_of_signal",
}

DEFAULTS = {"kp": 128, "ki": 16, "offset": 0, "initial_code": 0}


def _bits(word, name):
    values = [int(bit) for bit in word]
    if len(values) != 8 or any(bit not in (0, 1) for bit in values):
        raise ValueError(f"{name} must be 8 bits of 0 or 1, got {word!r}")
    return values


def votes(data, edge, previous=None):
    """Alexander votes of one ck_word cycle.

    previous is (data[7], edge[7]) of the cycle before, or None after reset,
    when the boundary vote is skipped as in rtl/bbpd. An early vote means the
    edge sample still shows the old bit, so the clocks are early and the code
    must grow.
    """
    data = _bits(data, "data")
    edge = _bits(edge, "edge")
    triples = [(data[i], edge[i], data[i + 1]) for i in range(7)]
    if previous is not None:
        triples.insert(0, (int(previous[0]), int(previous[1]), data[0]))
    early = sum(1 for before, sample, after in triples if before != after and sample == before)
    late = sum(1 for before, sample, after in triples if before != after and sample == after)
    return early, late


class PhaseDetector:
    """rtl/bbpd: the votes with the previous cycle's data[7] and edge[7], and saturating totals."""

    def __init__(self):
        self.previous = None
        self.early_total = 0
        self.late_total = 0

    def cycle(self, data, edge):
        early, late = votes(data, edge, self.previous)
        self.previous = (int(data[7]), int(edge[7]))
        self.early_total = min(COUNT_MAX, self.early_total + early)
        self.late_total = min(COUNT_MAX, self.late_total + late)
        return early, late


def _sign(early, late):
    return (early > late) - (late > early)


class Loop:
    """rtl/loop: bang-bang proportional step, integrator and phase accumulator, register for register.

    phase is the 22-bit accumulator as the RTL shows it: the narrow phase (6
    code bits and the 3 fraction bits that kp[7:5] reaches) above the 13-bit
    fraction, whose low and high nibbles and high five bits add a cycle apart. The votes
    given to update() are registered first and reach the code on the next
    call, so a vote moves the code presented two cycles after the cycle that
    it was sampled in. kp[7:5] steps the narrow phase at once, while kp[4:0]
    and the integrator (in units of 2^-16 code a cycle) pass the integral
    pipeline, and the integrator takes each vote a cycle after the phase.
    Every running cycle moves each stage one step on, and a held loop holds
    them all.
    """

    def __init__(self, kp=DEFAULTS["kp"], ki=DEFAULTS["ki"], offset=DEFAULTS["offset"],
                 initial_code=DEFAULTS["initial_code"]):
        if not 0 <= kp < 256 or not 0 <= ki < 256:
            raise ValueError("kp and ki are 8-bit register fields")
        if not -32 <= offset < 32 or not 0 <= initial_code < CODES:
            raise ValueError("offset is signed 6-bit and initial_code unsigned 6-bit")
        self.kp = kp
        self.ki = ki
        self.offset = offset
        self.initial_code = initial_code
        self.reset()
        self.code = initial_code
        self.step_up = kp >> PROPORTIONAL_LOW_BITS
        self.step_down = -(kp >> PROPORTIONAL_LOW_BITS)
        self.ki_held = ki
        self.ceiling_after_step = INTEGRATOR_LIMIT - 2 * ki
        self.floor_after_step = -INTEGRATOR_LIMIT + 2 * ki

    @property
    def phase(self):
        return ((self.code << 16) | (self.narrow_fraction << 13) | (self.fraction_high << 8)
                | self.fraction_low)

    @property
    def data_code(self):
        return self.code

    @property
    def edge_code(self):
        return (self.data_code + EDGE_SPACING + self.offset) % CODES

    def reset(self):
        """The RTL's asynchronous reset, which clears the accumulator to code 0."""
        self.code = 0
        self.narrow_fraction = 0
        self.proportional_low = 0
        self.contribution = 0
        self.fraction_low = 0
        self.fraction_high = 0
        self.nibble_carry = 0
        self.fraction_carry = 0
        self.carry = 0
        self.step_tie = self.step_up = self.step_down = 0
        self.ceiling_after_step = INTEGRATOR_LIMIT
        self.floor_after_step = -INTEGRATOR_LIMIT
        self.at_ceiling = self.at_floor = False
        self.ki_held = 0
        self.integrator = 0
        self.vote_held = 0
        self.pending = (0, 0, False, False)

    def update(self, early, late, run=True, restart=False):
        pending_early, pending_late, pending_run, pending_restart = self.pending
        moving = pending_run and not pending_restart
        sign = _sign(pending_early, pending_late)
        low_bits = self.kp & ((1 << PROPORTIONAL_LOW_BITS) - 1)

        # narrow phase and the proportional step's low bits
        if moving:
            step = {1: self.step_up, -1: self.step_down, 0: self.step_tie}[sign]
            narrow = (self.code << NARROW_FRACTION_BITS) + self.narrow_fraction + step
            code = (narrow >> NARROW_FRACTION_BITS) % CODES
            narrow_fraction = narrow & ((1 << NARROW_FRACTION_BITS) - 1)
            proportional_low = sign * low_bits
        elif pending_restart:
            code, narrow_fraction, proportional_low = self.initial_code, 0, 0
        else:
            code, narrow_fraction, proportional_low = self.code, self.narrow_fraction, self.proportional_low

        # integral pipeline
        contribution = self.contribution
        fraction_low, fraction_high = self.fraction_low, self.fraction_high
        nibble_carry, fraction_carry, carry = self.nibble_carry, self.fraction_carry, self.carry
        if pending_restart:
            contribution = fraction_low = fraction_high = nibble_carry = fraction_carry = carry = 0
            integrator = 0
            at_ceiling = at_floor = False
            carry_source = 0
        else:
            if moving:
                contribution = self.integrator + (self.proportional_low << 8)
                low = (self.fraction_low & 0xF) + (self.contribution & 0xF)
                middle = (self.fraction_low >> 4) + ((self.contribution >> 4) & 0xF) + self.nibble_carry
                high = self.fraction_high + (self.contribution >> 8) + self.fraction_carry
                fraction_low = ((middle & 0xF) << 4) | (low & 0xF)
                nibble_carry, fraction_carry = low >> 4, middle >> 4
                fraction_high, carry = high & 0x1F, high >> 5
                carry_source = self.carry
            else:
                carry_source = self.step_tie
            # the clamp flags say whether one more step of ki would pass the limit
            at_ceiling, at_floor = self.at_ceiling, self.at_floor
            if self.vote_held > 0:
                integrator = INTEGRATOR_LIMIT if self.at_ceiling else self.integrator + self.ki_held
                at_ceiling = self.ki_held != 0 if self.at_ceiling else self.integrator > self.ceiling_after_step
                at_floor = False
            elif self.vote_held < 0:
                integrator = -INTEGRATOR_LIMIT if self.at_floor else self.integrator - self.ki_held
                at_floor = self.ki_held != 0 if self.at_floor else self.integrator < self.floor_after_step
                at_ceiling = False
            else:
                integrator = self.integrator

        self.code, self.narrow_fraction, self.proportional_low = code, narrow_fraction, proportional_low
        self.contribution = contribution
        self.fraction_low, self.fraction_high = fraction_low, fraction_high
        self.nibble_carry, self.fraction_carry, self.carry = nibble_carry, fraction_carry, carry
        self.integrator = integrator
        self.at_ceiling, self.at_floor = at_ceiling, at_floor
        self.step_tie = carry_source
        self.step_up = carry_source + (self.kp >> PROPORTIONAL_LOW_BITS)
        self.step_down = carry_source - (self.kp >> PROPORTIONAL_LOW_BITS)
        self.ki_held = self.ki
        self.ceiling_after_step = INTEGRATOR_LIMIT - 2 * self.ki
        self.floor_after_step = -INTEGRATOR_LIMIT + 2 * self.ki
        self.vote_held = sign if moving else 0
        self.pending = (int(early), int(late), bool(run), bool(restart))


class Prbs7Generator:
    """rtl/prbs transmitter: x^7 + x^6 + 1, eight bits a ck_word cycle, earliest first."""

    def __init__(self, seed=0x7F):
        self.state = seed & 0x7F

    def cycle(self):
        out = []
        for _ in range(8):
            bit = ((self.state >> 6) ^ (self.state >> 5)) & 1
            self.state = ((self.state << 1) | bit) & 0x7F
            out.append(bit)
        return out


class Prbs7Checker:
    """rtl/prbs checker: predicts each bit from the 6th and 7th bits before it in the received stream.

    It synchronises on its own input, so seven good bits clear it, and it
    counts transitions as well, because an all-zero stream has no errors.
    The RTL registers the marks, nibble, half and word counts in turn, so a
    word's counts reach the sequencer COUNT_STAGES cycles after the word.
    """

    def __init__(self):
        self.history = 0
        self.errors = 0

    def check(self, bits):
        errors = transitions = 0
        for bit in bits:
            bit = int(bit)
            if bit not in (0, 1):
                raise ValueError(f"bits must be 0 or 1, got {bits!r}")
            predicted = ((self.history >> 5) ^ (self.history >> 6)) & 1
            errors += bit != predicted
            transitions += bit != (self.history & 1)
            self.history = ((self.history << 1) | bit) & 0x7F
        return errors, transitions

    def count(self, errors, tracking):
        """Saturating count of errors while tracking, cleared in every other state."""
        self.errors = min(COUNT_MAX, self.errors + errors) if tracking else 0


class Training:
    """rtl/training: SETTLE, ACQUIRE, CHECK, TRACK and FAIL, stepped once a ck_word cycle.

    cycle() takes the vote counts and, on the cycles that bring a 16-bit
    word's checker errors and transitions, those counts (word=None
    otherwise), as the detector and the checker present them to the
    sequencer. A window of CHECK is judged in the cycle after its last word,
    which brings no word. start is the edge of a train request, which
    restarts at SETTLE.
    words counts the 16-bit words from reset or start until TRACK or FAIL, and then holds.
    """

    def __init__(self):
        self.state = SETTLE
        self.cause = CAUSE_NONE
        self.words = 0
        self.state_words = 0
        self.seen_early = False
        self.seen_late = False
        self.window_words = 0
        self.window_errors = False
        self.window_transitions = 0
        self.window_full = False
        self.quiet_words = 0

    @property
    def run(self):
        return self.state in (ACQUIRE, CHECK, TRACK)

    @property
    def restart(self):
        return self.state == SETTLE

    def _clear_window(self):
        self.window_words = self.window_transitions = 0
        self.window_errors = self.window_full = False

    def _enter(self, state, cause=CAUSE_NONE):
        self.state = state
        self.cause = cause
        self.state_words = 0
        self._clear_window()
        self.quiet_words = 0

    def cycle(self, early, late, word=None, start=False):
        if start:
            self.__init__()
            return
        if word is not None and self.state in (SETTLE, ACQUIRE, CHECK):
            self.words = min(COUNT_MAX, self.words + 1)

        if self.state == SETTLE:
            if word is not None:
                if self.state_words == SETTLE_WORDS - 1:
                    self._enter(ACQUIRE)
                    self.seen_early = self.seen_late = False
                else:
                    self.state_words += 1

        elif self.state == ACQUIRE:
            seen_early = self.seen_early or early > 0
            seen_late = self.seen_late or late > 0
            self.seen_early, self.seen_late = seen_early, seen_late
            if seen_early and seen_late:
                self._enter(CHECK)
            elif word is not None:
                if self.state_words == ACQUIRE_WORDS - 1:
                    cause = CAUSE_ONE_SIDED if (seen_early or seen_late) else CAUSE_NO_VOTES
                    self._enter(FAIL, cause)
                else:
                    self.state_words += 1

        elif self.state == CHECK:
            if self.window_full:
                passed = not self.window_errors and 4 * self.window_transitions >= CHECK_WINDOW * WORD_BITS
                if passed:
                    self._enter(TRACK)
                elif self.state_words == CHECK_WORDS - 1:
                    self._enter(FAIL, CAUSE_ERRORS if self.window_errors else CAUSE_FEW_TRANSITIONS)
                else:
                    self.state_words += 1
                    self._clear_window()
            elif word is not None:
                errors, transitions = word
                self.window_errors = self.window_errors or errors > 0
                self.window_transitions += transitions
                if self.window_words == CHECK_WINDOW - 1:
                    self.window_full = True
                else:
                    self.state_words += 1
                    self.window_words += 1

        elif self.state == TRACK:
            if word is not None:
                transitions = word[1]
                if transitions:
                    self.quiet_words = 0
                elif self.quiet_words == LOS_WORDS - 1:
                    self._enter(FAIL, CAUSE_LOSS_OF_SIGNAL)
                else:
                    self.quiet_words += 1


class Slice:
    """rtl/thocs_slice without its register crossings: demux word in, codes out.

    step() is one ck_word edge with the word that the demux delivered during
    the cycle before it. data_code and edge_code are then the codes presented
    during the next cycle. After construction the slice is as the RTL leaves
    its asynchronous reset: code 0, with the initial code loaded during SETTLE.
    """

    def __init__(self, **registers):
        self.loop = Loop(**registers)
        self.loop.reset()
        self.registers = {name: getattr(self.loop, name) for name in DEFAULTS}
        self.settings = [dict.fromkeys(DEFAULTS, 0), dict.fromkeys(DEFAULTS, 0)]
        self._apply(self.settings[1])
        self.detector = PhaseDetector()
        self.checker = Prbs7Checker()
        self.counts = [None] * COUNT_STAGES
        self.votes = (0, 0)
        self.training = Training()
        self.generator = Prbs7Generator()
        self.half = 0
        self.low = ([0] * 8, [0] * 8)
        self.word = None
        self.word_data = [0] * WORD_BITS
        self.word_edge = [0] * WORD_BITS
        self.track_words = None

    @property
    def data_code(self):
        return self.loop.data_code

    @property
    def edge_code(self):
        return self.loop.edge_code

    @property
    def state(self):
        return self.training.state

    @property
    def cause(self):
        return self.training.cause

    @property
    def words(self):
        return self.training.words

    def _apply(self, settings):
        for name, value in settings.items():
            setattr(self.loop, name, value)

    def step(self, data, edge, start=False):
        data = _bits(data, "data")
        edge = _bits(edge, "edge")
        early, late = self.detector.cycle(data, edge)
        self.loop.update(early, late, run=self.training.run and not start,
                         restart=self.training.restart or start)

        # registers reach the slice through two flops that its reset clears
        self.settings = [dict(self.registers), self.settings[0]]
        self._apply(self.settings[1])

        checked = self.checker.check(self.word_data) if self.word else None
        result = self.counts[-1]
        self.counts = [checked] + self.counts[:-1]
        self.checker.count(result[0] if result else 0, self.training.state == TRACK)
        self.training.cycle(*self.votes, result, start=start)
        self.votes = (early, late)
        if start:
            self.track_words = None
        if self.training.state == TRACK and self.track_words is None:
            self.track_words = self.training.words

        if self.half:
            self.word_data = self.low[0] + data
            self.word_edge = self.low[1] + edge
            self.word = True
        else:
            self.low = (data, edge)
            self.word = False
        self.half ^= 1
        self.generator.cycle()
