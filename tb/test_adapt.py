import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, RisingEdge

from tb.test_logic import case

WORD_NS = 2
SIGNAL_MIN = 8
STEPS_MIN = 128
DAC_WAIT = 0
RESET_WORDS = 4
ADAPT_BOUND_WORDS = 20_000
PATH_STEPS = 400

# Each group of eight samples repeats twice a word. Sample j follows odd bit j - 1, and even bit j - 1 is its d[n-2];
# odd bit j is its next bit, which must be 1 for the sample to count. Among the even 1s of a group that a 1 follows,
# each pair of previous bit and d[n-2] occurs once, so a level's samples are half with d[n-2] = 1 and half with
# d[n-2] = 0, and the error decisions can steer the level and tap 2 apart. Even bit 7 is a 1 followed by a 0.
EVEN_BITS = (1, 0, 0, 1, 0, 1, 1, 1)
ODD_BITS = (1, 0, 0, 1, 1, 1, 1, 0)
GROUP = len(EVEN_BITS)
PATTERN_WORD = sum((EVEN_BITS[j % GROUP] << 2 * j) | (ODD_BITS[j % GROUP] << 2 * j + 1) for j in range(16))


def samples(previous, before):
    """Even samples that are 1 after the given previous bit with the given d[n-2] and before a 1, as a mask of the
    error word."""
    return sum(1 << j for j in range(16) if EVEN_BITS[j % GROUP] and ODD_BITS[j % GROUP]
               and ODD_BITS[(j - 1) % GROUP] == previous and EVEN_BITS[(j - 1) % GROUP] == before)


# Samples of L++ (previous bit 1) and L-+ (previous bit 0), each split by d[n-2]
PP_SAMPLES = (samples(1, 1), samples(1, 0))
MP_SAMPLES = (samples(0, 1), samples(0, 0))


def error_bits(level_samples, level_up, tap2_up):
    """Three of the four samples a word vote for each of the two moves, one or none of them against."""
    high, low = level_samples
    one_high, one_low = high & -high, low & -low
    if level_up:
        return (high | one_low) if tap2_up else (one_high | low)
    return one_high if tap2_up else one_low


# LEVEL PATHS
# Each cycle starts one code below the top of the climb, so its first value is the first reversal, and its length
# divides 16, so a window of 16 values holds the same sum wherever it opens. A level moves one code a step, so a
# window sum is always even and a mean falls on an eighth of a code. Tap 2 climbs from 0 in the same way.
MEAN_80_5 = (81, [80, 81])                                                               # window sum 1288
MEAN_41_625 = (42, [41, 42, 43, 42, 41, 42, 41, 42, 41, 42, 41, 42, 41, 42, 41, 42])     # window sum 666
MEAN_41_5 = (42, [41, 42])                                                               # window sum 664
TAP2_4_5 = (5, [4, 5])                                                                   # window sum 72
TAP2_MINUS_4_5 = (-5, [-4, -5])                                                          # window sum -72
TAP2_3 = (4, [3, 2, 3, 4])                                                               # window sum 48
TAP2_MINUS_3 = (-4, [-3, -2, -3, -4])                                                    # window sum -48


class LevelPath:
    """A climb from start and a cycle repeated, followed step by step from the value on the port."""

    def __init__(self, top, cycle, start=SIGNAL_MIN):
        climb = list(range(start, top + 1)) if top >= start else list(range(start, top - 1, -1))
        self.path = climb + cycle * (PATH_STEPS // len(cycle))
        self.window_sum = sum(cycle) * 16 // len(cycle)
        self.position = None
        self.last = None
        self.fault = None

    def up(self, level):
        """Whether the next step must go up; a step off the path or past its end is kept as a fault."""
        if self.position is None:
            if level == self.path[0]:
                self.position = 0
        elif level != self.last:
            self.position += 1
            if self.position >= len(self.path) - 1:
                self.fault = self.fault or "the path ran out"
            elif level != self.path[self.position]:
                self.fault = self.fault or f"step {self.position} reached {level}, not {self.path[self.position]}"
        self.last = level
        if self.position is None or self.fault is not None:
            return False
        return self.path[self.position + 1] > level


class AdaptBench:
    """adapt on its own, with error decisions that move each level along its path."""

    def __init__(self, dut, mean_pp, mean_mp, mean_t2):
        self.dut = dut
        self.paths = {"L++": LevelPath(*mean_pp), "L-+": LevelPath(*mean_mp), "tap 2": LevelPath(*mean_t2, start=0)}
        self.fault = None
        self.words = 0

    def read(self, name):
        signal = getattr(self.dut, name)
        try:
            return signal.value.to_signed() if len(signal) > 1 else int(signal.value)
        except ValueError:
            self.fault = self.fault or f"{name} reads {signal.value} at word {self.words}"
            return 0

    async def adapt(self):
        """True once adaptation has ended, False after ADAPT_BOUND_WORDS words."""
        dut = self.dut
        Clock(dut.clk, WORD_NS, unit="ns").start()
        dut.rst.value = 1
        dut.clear.value = 0
        dut.enable.value = 0
        dut.dac_wait.value = DAC_WAIT
        dut.signal_min.value = SIGNAL_MIN
        dut.steps_min.value = STEPS_MIN
        dut.data_word.value = PATTERN_WORD
        dut.err_word.value = 0
        dut.tap2.value = 0
        await ClockCycles(dut.clk, RESET_WORDS)
        dut.rst.value = 0
        dut.enable.value = 1
        cocotb.start_soon(self.tap2_register())
        for _ in range(ADAPT_BOUND_WORDS):
            await FallingEdge(dut.clk)
            self.words += 1
            if self.read("finished") or self.read("no_signal"):
                return True
            up_pp = self.paths["L++"].up(self.read("level_pp"))
            up_mp = self.paths["L-+"].up(self.read("level_mp"))
            up_t2 = self.paths["tap 2"].up(self.read("tap2"))
            dut.err_word.value = error_bits(PP_SAMPLES, up_pp, up_t2) | error_bits(MP_SAMPLES, up_mp, up_t2)
        return False

    async def tap2_register(self):
        """The code_tap2 register of the whole logic, which holds tap 2 outside adapt."""
        dut = self.dut
        while True:
            await RisingEdge(dut.clk)
            if self.read("tap2_load"):
                dut.tap2.value = self.read("tap2_next")


async def rounded_once(dut, checks, mean_pp, mean_mp, h1, level, levels, mean_t2, tap2):
    bench = AdaptBench(dut, mean_pp, mean_mp, mean_t2)
    ended = await bench.adapt()
    await FallingEdge(dut.clk)
    checks.check("adaptation ends within bound", ended, f"{bench.words} words")
    checks.equal("finished", bench.read("finished"), 1)
    checks.equal("no_signal", bench.read("no_signal"), 0)
    for name, path in bench.paths.items():
        checks.check(f"{name} follows its path", path.fault is None, path.fault or "")
    checks.equal("L++ window sum", bench.read("sum_pp"), bench.paths["L++"].window_sum)
    checks.equal("L-+ window sum", bench.read("sum_mp"), bench.paths["L-+"].window_sum)
    checks.equal("tap 2 window sum", bench.read("sum_t2"), bench.paths["tap 2"].window_sum)
    checks.equal("tap 2 the mean rounded away from zero", bench.read("tap2"), tap2)
    checks.equal("h1", bench.read("h1"), h1)
    checks.equal("level", bench.read("level"), level)
    checks.equal("L++ and L-+ the rounded means", (bench.read("level_pp"), bench.read("level_mp")), levels)
    checks.equal("error term L++", bench.read("error_term"), levels[0])
    return bench


# Means 80.5 and 41.625 round to 81 and 42, whose difference of 39 and sum of 123, halved and rounded again, would
# give an h1 of 20 and a level of 62. From the window sums h1 is 622 / 32 = 19.44 and the level 1954 / 32 = 61.06.
@case
async def h1_rounded_once(dut, checks):
    return await rounded_once(dut, checks, MEAN_80_5, MEAN_41_625, h1=19, level=61, levels=(81, 42), mean_t2=TAP2_4_5,
                              tap2=5)


# With the levels swapped the single rounding gives the larger h1, -19 against -20.
@case
async def h1_rounded_once_swapped(dut, checks):
    return await rounded_once(dut, checks, MEAN_41_625, MEAN_80_5, h1=-19, level=61, levels=(42, 81),
                              mean_t2=TAP2_MINUS_4_5, tap2=-5)


# Half of 39.0 codes is a tie and rounds away from zero on both sides. The level is 1952 / 32 = 61.0, where the
# rounded means would give 62.
@case
async def h1_tie(dut, checks):
    return await rounded_once(dut, checks, MEAN_80_5, MEAN_41_5, h1=20, level=61, levels=(81, 42), mean_t2=TAP2_3,
                              tap2=3)


@case
async def h1_tie_swapped(dut, checks):
    return await rounded_once(dut, checks, MEAN_41_5, MEAN_80_5, h1=-20, level=61, levels=(42, 81),
                              mean_t2=TAP2_MINUS_3, tap2=-3)
