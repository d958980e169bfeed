"""Clocks, host port and the model's analog side around rx_ctrl in the cocotb harness."""
import numpy as np
from cocotb import start_soon
from cocotb.simtime import get_sim_time
from cocotb.triggers import ClockCycles, FallingEdge, Lock, RisingEdge, Timer, ValueChange

from model.analog import LATENCY_WORDS, Pins

WORD_PERIOD_PS = 4000

# fields of the harness's pins vector, most significant first
PIN_FIELDS = (
    ("en", 1), ("cal", 1), ("cal_en", 1), ("cmp_swap", 1), ("force_sel", 2),
    ("term", 5), ("boost", 3), ("tap", 5),
    ("trim_ep", 5), ("trim_en", 5), ("trim_op", 5), ("trim_on", 5), ("trim_mon", 5),
    ("mon_code", 7), ("h1sign", 1), ("mon_range", 1),
)
PIN_WIDTH = sum(width for _, width in PIN_FIELDS)
SLICERS = ("ep", "en", "op", "on", "mon")
DATA_WEIGHTS = 1 << np.arange(8)
MON_WEIGHTS = 1 << np.arange(4)


def decode_pins(value):
    """Field values of the pins vector, as a dict keyed by the names in PIN_FIELDS."""
    value = int(value)
    if value < 0 or value >> PIN_WIDTH:
        raise ValueError(f"pins value {value:#x} does not fit {PIN_WIDTH} bits")
    fields = {}
    shift = PIN_WIDTH
    for name, width in PIN_FIELDS:
        shift -= width
        fields[name] = (value >> shift) & ((1 << width) - 1)
    return fields


def encode_pins(**fields):
    """Inverse of decode_pins; missing fields are zero."""
    unknown = set(fields) - {name for name, _ in PIN_FIELDS}
    if unknown:
        raise ValueError(f"unknown pin fields {sorted(unknown)}")
    value = 0
    for name, width in PIN_FIELDS:
        field = int(fields.get(name, 0))
        if field < 0 or field >> width:
            raise ValueError(f"{name} = {field} does not fit {width} bits")
        value = (value << width) | field
    return value


def pins_from_fields(fields):
    return Pins(en=fields["en"], cal=fields["cal"], cal_en=fields["cal_en"], cmp_swap=fields["cmp_swap"],
                force_sel=fields["force_sel"], term=fields["term"], boost=fields["boost"], tap=fields["tap"],
                trims={name: fields["trim_" + name] for name in SLICERS},
                mon_code=fields["mon_code"], h1sign=fields["h1sign"], mon_range=fields["mon_range"])


def now_s():
    return get_sim_time("ps") * 1e-12


class LaneDriver:
    """Runs the word clock, feeds data and mon from the analog side and answers the comparator.

    Word k is made from the pins seen LATENCY_WORDS words before it, so a code written by the
    logic reaches its own inputs after the slicer-to-deserialiser latency. The harness takes
    LATENCY_WORDS words at a time, which is exactly as far ahead as their pins are known.
    """

    def __init__(self, dut, side, latency=LATENCY_WORDS):
        self.dut = dut
        self.side = side
        self.latency = int(latency)
        if int(dut.LATENCY.value) != self.latency:
            raise ValueError(f"the harness was built for {int(dut.LATENCY.value)} words of latency, "
                             f"the analog side has {self.latency}")
        if len(dut.pins.value) != PIN_WIDTH:
            raise ValueError(f"the harness's pins vector has {len(dut.pins.value)} bits, not {PIN_WIDTH}")
        self.pins_cache = {}
        self.trace = []
        self.host = Lock()

    def pins(self, value):
        pins = self.pins_cache.get(value)
        if pins is None:
            pins = pins_from_fields(decode_pins(value))
            self.pins_cache[value] = pins
        return pins

    def pins_now(self):
        return decode_pins(self.dut.pins.value.to_unsigned())

    async def start(self):
        """Start the word clock with reset asserted, then the word feed and the comparator."""
        dut = self.dut
        dut.rst_n.value = 0
        dut.clock_on.value = 1
        await ClockCycles(dut.clk_word, 4)
        self.trace.append((now_s(), dut.pins.value.to_unsigned()))
        self._resume()
        start_soon(self._stream())
        start_soon(self._comparator())

    def _resume(self):
        # the first words after a start or a hold are made from the pins as they are now
        value = self.dut.pins.value.to_unsigned()
        history = 0
        for _ in range(self.latency):
            history = history << PIN_WIDTH | value
        self.dut.pins_history.value = history
        self._feed([value] * self.latency, now_s())
        self.dut.feed_on.value = 1

    async def hold(self, words):
        """Stop the feed for a number of words, with data and mon frozen, then go on from the pins then.

        Only for waits in which the logic reads no data, such as the centre-tap settle wait: the
        model makes no words meanwhile, and its far end simply goes on where it stopped.
        """
        self.pause()
        await self.words(words)
        await self.resume()

    def pause(self):
        """Stop the feed, as hold() does, until resume(). The pin trace has no entry meanwhile."""
        self.dut.feed_on.value = 0

    async def resume(self):
        await FallingEdge(self.dut.clk_word)
        self._resume()

    async def reset(self, word_cycles=8):
        self.dut.rst_n.value = 0
        await self.words(word_cycles)
        await self.release()

    async def release(self):
        # both reset synchronisers must let go before the host port listens
        self.dut.rst_n.value = 1
        await self.words(16)

    async def _stream(self):
        dut = self.dut
        width = PIN_WIDTH
        mask = (1 << width) - 1
        change = ValueChange(dut.hungry)
        last = self.trace[-1][1]
        while True:
            await change
            time = now_s()
            history = dut.pins_history.value.to_unsigned()
            values = [(history >> (width * (self.latency - 1 - i))) & mask for i in range(self.latency)]
            for i, value in enumerate(values):
                if value != last:
                    self.trace.append((time - (self.latency - 1 - i) * WORD_PERIOD_PS * 1e-12, value))
                    last = value
            self._feed(values, time)

    def _feed(self, values, time):
        """Make the next words from their pins, one model call a run of equal pins, and load the feed."""
        period = WORD_PERIOD_PS * 1e-12
        packed = 0
        slot = 0
        while slot < len(values):
            count = 1
            while slot + count < len(values) and values[slot + count] == values[slot]:
                count += 1
            data, mon = self.side.words(time + (slot + 1) * period, self.pins(values[slot]), count)
            data = np.asarray(data, dtype=np.int64).reshape(count, 8)
            mon = np.asarray(mon, dtype=np.int64).reshape(count, 4)
            if (data & ~1).any() or (mon & ~1).any():
                raise ValueError("the analog side gave a bit that is not 0 or 1")
            for word in ((mon @ MON_WEIGHTS) << 8 | (data @ DATA_WEIGHTS)).tolist():
                packed |= word << (12 * slot)
                slot += 1
        self.dut.feed.value = packed

    async def _comparator(self):
        dut = self.dut
        rise = RisingEdge(dut.cmp_clk)
        while True:
            await rise
            decision = self.side.compare(now_s(), self.pins(dut.pins.value.to_unsigned()))
            if decision not in (0, 1):
                raise ValueError(f"the comparator gave {decision!r}")
            dut.cmp_q.value = int(decision)

    async def words(self, count):
        """Wait count word clocks in one timer, so long waits cost no Python per cycle."""
        await Timer(int(count) * WORD_PERIOD_PS, unit="ps")

    # host port, sampled on the rising clk_core; we drive and read on its falling edge
    async def write(self, address, value):
        async with self.host:
            dut = self.dut
            await FallingEdge(dut.clk_core)
            dut.reg_addr.value = address
            dut.reg_wdata.value = value & 0xFFFF
            dut.reg_we.value = 1
            await FallingEdge(dut.clk_core)
            dut.reg_we.value = 0

    async def read(self, address):
        async with self.host:
            dut = self.dut
            await FallingEdge(dut.clk_core)
            dut.reg_addr.value = address
            await FallingEdge(dut.clk_core)
            await FallingEdge(dut.clk_core)
            return dut.reg_rdata.value.to_unsigned()

    async def cycles(self, count):
        """Wait count core clocks (two words each)."""
        await self.words(2 * count)

    def watch(self, name):
        """(time_s, value) of one harness signal now and at every change from now on. Unlike the pin
        trace it goes on while the feed is paused."""
        handle = getattr(self.dut, name)
        changes = [(now_s(), handle.value.to_unsigned())]

        async def follow():
            change = ValueChange(handle)
            while True:
                await change
                changes.append((now_s(), handle.value.to_unsigned()))

        start_soon(follow())
        return changes

    def trace_fields(self):
        """The pin trace as (time_s, fields) pairs, one at each change."""
        return [(time, decode_pins(value)) for time, value in self.trace]
