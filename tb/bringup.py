"""Host-side steps shared by the cases and the training runner: program, bring up, check PRBS, scan."""
from dataclasses import dataclass

from tb import registers as reg
from tb.driver import SLICERS

POLL_CYCLES = 256
# at most 8 coarse taps, 7 more boosts and 8 refinement steps, each after a 64-cycle settle
ADAPT_SCANS = 23
ADAPT_SETTLE = 64


class BringUpError(AssertionError):
    pass


@dataclass
class Settings:
    """Register values a run writes before START; the reset values are the long mission ones."""
    settle_units: int = reg.RESET_VALUES[reg.SETTLE]
    recal_units: int = reg.RESET_VALUES[reg.RECAL]
    offset_samples: int = reg.RESET_VALUES[reg.OFFSET_SAMPLES]
    scan_samples: int = reg.RESET_VALUES[reg.SCAN_SAMPLES]
    boost: int = 0
    tap: int = 0
    adapt: bool = False

    def bring_up_cycles(self):
        """Core cycles a bring-up may take: the termination time-out, the reference and settle waits,
        every offset sweep run twice, the monitor's in both ranges, and the adaptation's scans, with 10% room."""
        offset = 2 * (32 + 32 + 128 + 128) * (32 + self.offset_samples // 8)
        adaptation = ADAPT_SCANS * (ADAPT_SETTLE + 2 * 4 * 128 * (32 + self.scan_samples // 8)) if self.adapt else 0
        return int(1.1 * (65536 + 1024 * self.settle_units + offset + 4096 + adaptation))

    def scan_cycles(self):
        """Core cycles a scan may take: all 128 codes for each of the four edges in both ranges, with 10% room."""
        return int(1.1 * 2 * 4 * 128 * (32 + self.scan_samples // 8))


async def program(lane, settings):
    await lane.write(reg.SETTLE, settings.settle_units)
    await lane.write(reg.RECAL, settings.recal_units)
    await lane.write(reg.OFFSET_SAMPLES, settings.offset_samples)
    await lane.write(reg.SCAN_SAMPLES, settings.scan_samples)
    await lane.write(reg.BOOST, settings.boost)
    await lane.write(reg.TAP, settings.tap)
    await lane.write(reg.ADAPT, reg.ADAPT_ENABLE if settings.adapt else 0)


async def status(lane):
    return reg.status(await lane.read(reg.STATUS))


async def wait_for(lane, condition, cycles, what):
    """Poll STATUS every POLL_CYCLES core cycles until condition(status) holds, at most cycles in all."""
    for _ in range(max(1, cycles // POLL_CYCLES)):
        state = await status(lane)
        if condition(state):
            return state
        await lane.cycles(POLL_CYCLES)
    state = await status(lane)
    if condition(state):
        return state
    raise BringUpError(f"{what} not reached within {cycles} core cycles (STATUS {state})")


async def bring_up(lane, settings):
    """Program the registers, START, and wait for mission with TRAINED set."""
    await program(lane, settings)
    await lane.write(reg.CTRL, reg.START)
    return await wait_for(lane, lambda s: s["state"] == reg.MISSION and s["trained"],
                          settings.bring_up_cycles(), "mission after bring-up")


async def codes(lane):
    """Every code the logic loaded, read back through the registers."""
    result = {"term": await lane.read(reg.TERM), "boost": await lane.read(reg.BOOST),
              "tap": await lane.read(reg.TAP),
              "trims": {name: await lane.read(reg.TRIM[name]) for name in SLICERS},
              "mon_zero": await lane.read(reg.MON_ZERO), "mon_code": await lane.read(reg.MON_CODE),
              "mon_zero_x2": await lane.read(reg.MON_ZERO_X2)}
    result["flags"] = reg.flags(await lane.read(reg.FLAGS))
    result["range"] = reg.mon_range(await lane.read(reg.MON_RANGE))
    result["trips"] = reg.trips(await lane.read(reg.TRIPS))
    result["adapt"] = reg.adapt(await lane.read(reg.ADAPT))
    result["adapt_codes"] = reg.adapt_codes(await lane.read(reg.ADAPT_CODES))
    return result


async def prbs(lane, cycles):
    """Clear the error count, run cycles core cycles, and read lock and errors."""
    await lane.write(reg.PRBS_ERRORS, 0)
    await lane.cycles(cycles)
    state = await status(lane)
    errors = await lane.read(reg.PRBS_ERRORS)
    return {"lock": state["prbs_lock"], "errors": errors}


async def scan(lane, settings):
    """Start the margin scan and read its four edges once it is done."""
    await lane.write(reg.CTRL, reg.SCAN)
    await wait_for(lane, lambda s: s["scan_busy"], 64, "scan start")
    await wait_for(lane, lambda s: s["scan_done"] and not s["scan_busy"], settings.scan_cycles(), "scan end")
    return await edges(lane)


async def edges(lane):
    """The four edges, and the range (0 for x1, 1 for x2) whose codes they are."""
    result = {"edges": {}, "not_found": {}}
    for name, address in reg.EDGES.items():
        code, missing = reg.edge(await lane.read(address))
        result["edges"][name] = code
        result["not_found"][name] = missing
    result["range"] = reg.mon_range(await lane.read(reg.MON_RANGE))["scan_range"]
    return result
