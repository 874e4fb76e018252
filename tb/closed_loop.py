"""cocotb test that closes the loops of nitideye_logic around the plant library."""

import csv
import json
import os
from pathlib import Path

import cocotb
from cocotb.triggers import FallingEdge, RisingEdge, Timer
from cocotb.utils import get_sim_time

from lock_time import REQUIRED_WORDS
from plant import Plant
from prbs7_monitor import Prbs7Monitor

REF_HALF_PERIOD_PS = 1e12 / 93.75e6 / 2
STOPPED_RING_WAIT_PS = 1e12 / 187.5e6   # poll interval while the plant gives no clk_div4 edge
RESET_RELEASE_PS = 100_000
STATE_FINE = 4                           # sequencer state of the fine loop


def now_ps():
    return get_sim_time("ps")


async def wait_until(time_ps):
    delay = int(round(time_ps)) - now_ps()
    if delay > 0:
        await Timer(delay, "ps")


def code(signal):
    """Integer value of an output, or None when any bit is x or z."""
    value = signal.value
    return int(value) if value.is_resolvable else None


async def reference_clock(dut):
    edge = 0
    while True:
        dut.ref_clk.value = edge & 1
        edge += 1
        await wait_until(edge * REF_HALF_PERIOD_PS)


class Run:
    def __init__(self, dut, settings):
        self.dut = dut
        self.plant = Plant(settings["plant"], settings["ppm"], settings.get("seed", 0))
        for option in ("ring_scale", "static_data", "start_phase_ui"):
            if option in settings:
                self.plant.set(option, settings[option])
        self.limit_ps = RESET_RELEASE_PS + settings["limit_us"] * 1e6
        self.words = []              # (time_us, locked, errors) from reset release
        self.trace = []
        self.finished = False
        self.outcome = "limit"
        self.unknown_output = None
        self.monitor = Prbs7Monitor()
        self.checker_errors = 0
        self.lock_codes = None
        self.band_at_fine_start = None
        self.failure_seen_ps = None
        self.good_words_after_lock = 0
        self.clock_periods = 0

    def sample(self):
        """Read the outputs just before a rising edge of clk_div4."""
        dut = self.dut
        values = {name: code(getattr(dut, name)) for name in
                  ("band", "fine", "cdr_en", "word", "word_valid", "locked", "failure")}
        missing = [name for name, value in values.items() if value is None]
        if missing and now_ps() > RESET_RELEASE_PS:
            self.unknown_output = f"unknown value on {', '.join(missing)} at {now_ps() / 1e6:.3f} us"
            self.finished = True
            self.outcome = "unknown output"
            return None
        state = code(dut.sequencer.state)
        time_us = (now_ps() - RESET_RELEASE_PS) / 1e6

        if values["word_valid"] and now_ps() > RESET_RELEASE_PS:
            errors = self.monitor.errors(values["word"])
            count = code(dut.word_checker.error_count)
            errors += max(0, (count or 0) - self.checker_errors)
            self.checker_errors = count or 0
            self.words.append((time_us, values["locked"], errors))
            if values["locked"]:
                if self.lock_codes is None:
                    self.lock_codes = (values["band"], values["fine"])
                self.good_words_after_lock = self.good_words_after_lock + 1 if errors == 0 else 0
                if self.good_words_after_lock >= REQUIRED_WORDS:
                    self.finished = True
                    self.outcome = "locked"
            else:
                self.lock_codes = None
                self.good_words_after_lock = 0

        if state == STATE_FINE and self.band_at_fine_start is None:
            self.band_at_fine_start = values["band"]
        if values["failure"]:
            if self.failure_seen_ps is None:
                self.failure_seen_ps = now_ps()
            elif now_ps() - self.failure_seen_ps > 1e6:
                self.finished = True
                self.outcome = "failure"

        if self.clock_periods % 2 == 0 and now_ps() >= RESET_RELEASE_PS:
            self.trace.append((time_us, values["band"], values["fine"], values["cdr_en"],
                               self.plant.phase_ui(), state))
        return values

    async def word_clock(self):
        dut = self.dut
        launch_ps = self.plant.word_launch_ps()
        edge_ps = float(now_ps())
        while not self.finished and edge_ps < self.limit_ps:
            values = self.sample()
            if values is None:
                break
            self.clock_periods += 1
            band = values["band"] if values["band"] is not None else 16
            fine = values["fine"] if values["fine"] is not None else 128
            cdr_en = values["cdr_en"] or 0
            result = self.plant.word(band, fine, cdr_en)
            if result is None:
                edge_ps += STOPPED_RING_WAIT_PS
                await wait_until(edge_ps)
                continue
            dout, eout, period_ps = result
            dut.clk_div4.value = 1
            events = sorted([(launch_ps % period_ps, "data"), (period_ps / 2, "fall")])
            for offset, kind in events:
                await wait_until(edge_ps + offset)
                if kind == "data":
                    dut.dout.value = dout
                    dut.eout.value = eout
                else:
                    dut.clk_div4.value = 0
            edge_ps += period_ps
            await wait_until(edge_ps)
        self.finished = True


async def register_writes(dut, writes):
    """Writes (time_us from reset release, address, value) on the register port."""
    for time_us, address, value in sorted(writes):
        await wait_until(RESET_RELEASE_PS + time_us * 1e6)
        await FallingEdge(dut.ref_clk)
        dut.reg_addr.value = address
        dut.reg_wdata.value = value
        dut.reg_write.value = 1
        await FallingEdge(dut.ref_clk)
        dut.reg_write.value = 0


async def register_read(dut, address):
    await FallingEdge(dut.ref_clk)
    dut.reg_addr.value = address
    await RisingEdge(dut.ref_clk)
    await FallingEdge(dut.ref_clk)
    return code(dut.reg_rdata)


@cocotb.test()
async def closed_loop(dut):
    settings = json.loads(Path(os.environ["NITIDEYE_CASE"]).read_text())
    work = Path(settings["work"])

    # RESET AND CLOCKS
    dut.rst_n.value = 0
    dut.clk_div4.value = 0
    dut.ref_clk.value = 0
    dut.dout.value = 0
    dut.eout.value = 0
    dut.reg_addr.value = 0
    dut.reg_write.value = 0
    dut.reg_wdata.value = 0
    run = Run(dut, settings)
    cocotb.start_soon(reference_clock(dut))
    clock = cocotb.start_soon(run.word_clock())
    await Timer(RESET_RELEASE_PS, "ps")
    dut.rst_n.value = 1
    if settings.get("writes"):
        cocotb.start_soon(register_writes(dut, settings["writes"]))

    await clock
    end_us = (now_ps() - RESET_RELEASE_PS) / 1e6
    registers = [await register_read(dut, address) for address in range(8)]

    # RESULTS
    failure = code(dut.failure)
    with open(work / "trace.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["time_us", "band", "fine", "cdr_en", "phase_ui", "state"])
        for row in run.trace:
            writer.writerow([f"{row[0]:.5f}", row[1], row[2], row[3], f"{row[4]:.4f}", row[5]])
    with open(work / "words.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["time_us", "locked", "errors"])
        writer.writerows((f"{t:.6f}", locked, errors) for t, locked, errors in run.words)

    frequencies = [run.plant.frequency_hz(band, 128) for band in range(32)]
    result = {
        "outcome": run.outcome,
        "unknown_output": run.unknown_output,
        "simulated_us": end_us,
        "failure_code": failure,
        "lock_band": run.lock_codes[0] if run.lock_codes else None,
        "lock_fine": run.lock_codes[1] if run.lock_codes else None,
        "band_searched": run.band_at_fine_start,
        "band_frequencies_hz": frequencies,
        "final_band": code(dut.band),
        "final_fine": code(dut.fine),
        "checker_errors": run.checker_errors,
        "words": len(run.words),
        "registers": registers,
    }
    (work / "result.json").write_text(json.dumps(result, indent=1))
    run.plant.close()
