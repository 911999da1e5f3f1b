"""Integer twin of the slice logic in rtl/, register for register and cycle for cycle."""

CODES = 64
EDGE_SPACING = 16

PHASE_FRACTION = 16
NARROW_FRACTION_BITS = 3
WIDE_FRACTION_BITS = PHASE_FRACTION - NARROW_FRACTION_BITS
PROPORTIONAL_LOW_BITS = 5
INTEGRATOR_LIMIT = 33554

SETTLE_WORDS = 64
ACQUIRE_WORDS = 1024
CHECK_WORDS = 2048
CHECK_WINDOW = 128
LOS_WORDS = 64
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

DEFAULTS = {"kp": 128, "ki": 64, "offset": 0, "initial_code": 0}


def _bits(word, name, count=8):
    values = [int(bit) for bit in word]
    if len(values) != count or any(bit not in (0, 1) for bit in values):
        raise ValueError(f"{name} must be {count} bits of 0 or 1, got {word!r}")
    return values


def votes(data, edge, previous=None):
    """Alexander votes over one word of bits, earliest first, and its boundary with the word before.

    previous is the last (data, edge) pair of the word before, or None after
    reset, when the boundary vote is skipped as in rtl/bbpd. An early vote
    means the edge sample still shows the old bit, so the clocks are early
    and the code must grow.
    """
    count = WORD_BITS if len(data) == WORD_BITS else 8
    data = _bits(data, "data", count)
    edge = _bits(edge, "edge", count)
    triples = [(data[i], edge[i], data[i + 1]) for i in range(len(data) - 1)]
    if previous is not None:
        triples.insert(0, (int(previous[0]), int(previous[1]), data[0]))
    early = sum(1 for before, sample, after in triples if before != after and sample == before)
    late = sum(1 for before, sample, after in triples if before != after and sample == after)
    return early, late


class PhaseDetector:
    """rtl/bbpd: the votes of the word register, registered once a word, and saturating totals.

    The boundary vote waits for the second word after reset, because the
    word register still holds its reset value on the first load.
    """

    def __init__(self):
        self.word_seen = False
        self.previous = None
        self.early = 0
        self.late = 0
        self.early_total = 0
        self.late_total = 0

    def word(self, data, edge):
        """One word_load edge with the word register's 16 data and edge bits; returns the vote register."""
        self.early_total = min(COUNT_MAX, self.early_total + self.early)
        self.late_total = min(COUNT_MAX, self.late_total + self.late)
        self.early, self.late = votes(data, edge, self.previous)
        self.previous = (int(data[-1]), int(edge[-1])) if self.word_seen else None
        self.word_seen = True
        return self.early, self.late


def _sign(early, late):
    return (early > late) - (late > early)


class Loop:
    """rtl/loop: bang-bang proportional step, integrator and phase accumulator, updated once a word.

    update() is one word_load edge with the vote register's early and late
    counts, so a vote moves the code on that edge. The phase is split: the
    narrow phase (6 code bits and the 3 fraction bits that kp[7:5] reaches)
    takes the proportional step and the wide fraction's carry in one short
    add, and the edge code has its own narrow add with the same step. The
    13-bit wide fraction (units of 2^-16 code) adds the integrator and the
    previous update's kp[4:0] step and hands its carry to the narrow phase
    on the next update. The integrator takes the previous update's vote
    times ki, clamped to INTEGRATOR_LIMIT by flags that say whether one more
    step would pass it. restart loads the initial code and edge_start and
    clears the rest, and a loop that does not run holds.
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
        self.edge_start = (initial_code + EDGE_SPACING + offset) % CODES
        self.reset()
        self.code = initial_code
        self.edge_position = self.edge_start
        self.ceiling_after_step = INTEGRATOR_LIMIT - 2 * ki
        self.floor_after_step = -INTEGRATOR_LIMIT + 2 * ki

    @property
    def phase(self):
        return (self.code << PHASE_FRACTION) | (self.narrow_fraction << WIDE_FRACTION_BITS) | self.fraction

    @property
    def data_code(self):
        return self.code

    @property
    def edge_code(self):
        return self.edge_position

    def reset(self):
        """The RTL's asynchronous reset: code 0 and edge code 16."""
        self.code = 0
        self.edge_position = EDGE_SPACING
        self.narrow_fraction = 0
        self.fraction = 0
        self.carry = 0
        self.proportional_low = 0
        self.vote_held = 0
        self.integrator = 0
        self.at_ceiling = self.at_floor = False
        self.ceiling_after_step = INTEGRATOR_LIMIT
        self.floor_after_step = -INTEGRATOR_LIMIT

    def update(self, early, late, run=True, restart=False):
        sign = _sign(early, late)
        low_mask = (1 << WIDE_FRACTION_BITS) - 1
        ceiling_after_step = INTEGRATOR_LIMIT - 2 * self.ki
        floor_after_step = -INTEGRATOR_LIMIT + 2 * self.ki

        if restart:
            self.reset()
            self.code, self.edge_position = self.initial_code, self.edge_start
        elif run:
            step = sign * (self.kp >> PROPORTIONAL_LOW_BITS) + self.carry
            narrow = (self.code << NARROW_FRACTION_BITS) + self.narrow_fraction + step
            edge = (self.edge_position << NARROW_FRACTION_BITS) + self.narrow_fraction + step
            self.code = (narrow >> NARROW_FRACTION_BITS) % CODES
            self.edge_position = (edge >> NARROW_FRACTION_BITS) % CODES
            self.narrow_fraction = narrow & ((1 << NARROW_FRACTION_BITS) - 1)

            wide = self.fraction + self.integrator + (self.proportional_low << 8)
            self.carry, self.fraction = wide >> WIDE_FRACTION_BITS, wide & low_mask
            self.proportional_low = sign * (self.kp & ((1 << PROPORTIONAL_LOW_BITS) - 1))

            if self.vote_held > 0:
                self.at_ceiling, self.at_floor, self.integrator = (
                    self.ki != 0 if self.at_ceiling else self.integrator > self.ceiling_after_step, False,
                    INTEGRATOR_LIMIT if self.at_ceiling else self.integrator + self.ki)
            elif self.vote_held < 0:
                self.at_ceiling, self.at_floor, self.integrator = (
                    False, self.ki != 0 if self.at_floor else self.integrator < self.floor_after_step,
                    -INTEGRATOR_LIMIT if self.at_floor else self.integrator - self.ki)
            self.vote_held = sign
        self.ceiling_after_step, self.floor_after_step = ceiling_after_step, floor_after_step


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
    The RTL registers a word's marks and then its counts, so the sequencer
    and the error count take a word's counts two words after the word
    register holds it.
    """

    def __init__(self):
        self.history = 0
        self.errors = 0
        self.marks = (0, 0)
        self.counts = (0, 0)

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

    def word(self, bits, tracking):
        """One word_load edge with the word register's bits."""
        self.count(self.counts[0], tracking)
        self.counts = self.marks
        self.marks = self.check(bits)


class Training:
    """rtl/training: SETTLE, ACQUIRE, CHECK, TRACK and FAIL, stepped once a word.

    word() takes the vote register's early and late counts and the
    checker's counts of a word, as the sequencer sees them on a word_load
    edge. A window of CHECK is judged on its last word, and CHECK times out
    after its 16th window. start is a train request, which restarts at SETTLE.
    words counts the words from reset or start until TRACK or FAIL, and then holds.
    """

    def __init__(self):
        self.state = SETTLE
        self.cause = CAUSE_NONE
        self.words = 0
        self.state_words = 0
        self.seen_early = False
        self.seen_late = False
        self.window_words = 0
        self.windows = 0
        self.window_errors = False
        self.window_transitions = 0
        self.quiet_words = 0

    @property
    def run(self):
        return self.state in (ACQUIRE, CHECK, TRACK)

    @property
    def restart(self):
        return self.state == SETTLE

    def _enter(self, state, cause=CAUSE_NONE):
        self.state = state
        self.cause = cause
        self.state_words = 0

    def word(self, early, late, errors, transitions, start=False):
        if start:
            self.__init__()
            return
        if self.state not in (TRACK, FAIL):
            self.words = min(COUNT_MAX, self.words + 1)

        if self.state == SETTLE:
            if self.state_words == SETTLE_WORDS - 1:
                self._enter(ACQUIRE)
            else:
                self.state_words += 1

        elif self.state == ACQUIRE:
            self.seen_early = self.seen_early or early > 0
            self.seen_late = self.seen_late or late > 0
            if self.seen_early and self.seen_late:
                self._enter(CHECK)
            elif self.state_words == ACQUIRE_WORDS - 1:
                self._enter(FAIL, CAUSE_ONE_SIDED if (self.seen_early or self.seen_late) else CAUSE_NO_VOTES)
            else:
                self.state_words += 1

        elif self.state == CHECK:
            window_errors = self.window_errors or errors > 0
            window_transitions = self.window_transitions + transitions
            if self.window_words == CHECK_WINDOW - 1:
                self.window_words = self.window_transitions = 0
                self.window_errors = False
                if not window_errors and 4 * window_transitions >= CHECK_WINDOW * WORD_BITS:
                    self._enter(TRACK)
                    self.quiet_words = 0
                elif self.windows == CHECK_WORDS // CHECK_WINDOW - 1:
                    self._enter(FAIL, CAUSE_ERRORS if window_errors else CAUSE_FEW_TRANSITIONS)
                else:
                    self.windows += 1
            else:
                self.window_words += 1
                self.window_errors, self.window_transitions = window_errors, window_transitions

        elif self.state == TRACK:
            if transitions:
                self.quiet_words = 0
            elif self.quiet_words == LOS_WORDS - 1:
                self._enter(FAIL, CAUSE_LOSS_OF_SIGNAL)
                self.quiet_words = 0
            else:
                self.quiet_words += 1


class Slice:
    """rtl/thocs_slice without its register crossings: demux bytes in, codes out.

    step() is one ck_word edge with the byte that the demux delivered during
    the cycle before it. Every other edge loads the word register, and on
    those edges (word_load) the word-rate logic updates from the word that
    the register held before. data_code and edge_code are then the codes
    presented during the next cycle. After construction the slice is as the
    RTL leaves its asynchronous reset: code 0, with the initial code loaded
    during SETTLE.
    """

    def __init__(self, **registers):
        self.loop = Loop(**registers)
        self.loop.reset()
        self.registers = {name: getattr(self.loop, name) for name in DEFAULTS}
        self.settings = [dict.fromkeys(DEFAULTS, 0), dict.fromkeys(DEFAULTS, 0)]
        self.edge_start = EDGE_SPACING
        self._hold_settings()
        self.detector = PhaseDetector()
        self.checker = Prbs7Checker()
        self.training = Training()
        self.generator = Prbs7Generator()
        self.half = 0
        self.low = ([0] * 8, [0] * 8)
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

    def _hold_settings(self):
        """The loop's copy of the synchronised settings, taken on each word_load edge."""
        for name, value in self.settings[1].items():
            setattr(self.loop, name, value)
        self.loop.edge_start = self.edge_start

    def step(self, data, edge, start=False):
        """One ck_word edge. start is the RTL's train start, which lasts a word and acts on its word_load edge."""
        data = _bits(data, "data")
        edge = _bits(edge, "edge")
        if self.half:
            self._word(bool(start))
            self.word_data = self.low[0] + data
            self.word_edge = self.low[1] + edge
        else:
            self.low = (data, edge)
        self.half ^= 1
        self.generator.cycle()

        # registers reach the slice through two flops that its reset clears, and edge_start adds the
        # offset to the initial code's first flop; the loop takes its copy on the next word_load edge
        self.edge_start = (self.settings[0]["initial_code"] + EDGE_SPACING + self.registers["offset"]) % CODES
        self.settings = [dict(self.registers), self.settings[0]]

    def _word(self, start):
        training = self.training
        vote_register = (self.detector.early, self.detector.late)
        counts = self.checker.counts
        self.loop.update(*vote_register, run=training.run and not start, restart=training.restart or start)
        self._hold_settings()
        self.checker.word(self.word_data, training.state == TRACK)
        self.detector.word(self.word_data, self.word_edge)
        training.word(*vote_register, *counts, start=start)
        if start:
            self.track_words = None
        if training.state == TRACK and self.track_words is None:
            self.track_words = training.words
