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
from prbs7_monitor import Prbs31Monitor, Prbs7Monitor

REF_HALF_PERIOD_PS = 1e12 / 93.75e6 / 2
RESET_RELEASE_PS = 100_000
STATE_START = 1                          # sequencer states
STATE_FINE = 4
STATE_LOCKED = 6
REGISTER_COUNT = 14
PLANT_OPTIONS = ("ring_scale", "static_data", "start_phase_ui", "payload", "zero_input",
                 "inject_errors", "error_burst", "ring_stop_us", "slicer_offset_d0_mv", "slicer_offset_e0_mv",
                 "slicer_offset_d1_mv", "slicer_offset_e1_mv", "sd_latched")


def now_ps():
    return get_sim_time("ps")


async def wait_until(time_ps):
    delay = int(round(time_ps)) - now_ps()
    if delay > 0:
        await Timer(delay, "ps")


RESOLVED = str.maketrans("LH", "01")
OUTPUTS = ("band", "fine", "cdr_en", "word", "word_valid", "locked", "failure")


def code(signal):
    """Integer value of a signal, or None when any bit is x or z.

    The value is read as the simulator's bit string, because building cocotb's per-bit objects
    for every read took most of the bench's time.
    """
    try:
        return int(str(signal.value).translate(RESOLVED), 2)
    except ValueError:
        return None


async def reference_clock(dut):
    edge = 0
    while True:
        dut.ref_clk.value = edge & 1
        edge += 1
        await wait_until(edge * REF_HALF_PERIOD_PS)


class Run:
    def __init__(self, dut, settings):
        self.dut = dut
        self.outputs = [(name, getattr(dut, name)) for name in OUTPUTS]
        self.plant = Plant(settings["plant"], settings["ppm"], settings.get("seed", 0))
        for option in PLANT_OPTIONS:
            if option in settings:
                self.plant.set(option, settings[option])
        self.limit_ps = RESET_RELEASE_PS + settings["limit_us"] * 1e6
        self.finish = settings.get("finish", "lock")
        self.finish_attempts = settings.get("attempts", 2)
        self.finish_relocks = settings.get("relocks", 1)
        self.lock_limit_us = settings.get("lock_limit_us")   # a run that has not locked by then ends
        self.actions = [dict(action) for action in settings.get("actions", [])]
        self.words = []              # (time_us, locked, errors) from reset release
        self.trace = []
        self.states = []             # (time_us, state, failure) at every change
        self.finished = False
        self.stopping = False        # finish condition met, registers being read
        self.outcome = "limit"
        self.unknown_output = None
        self.monitor = Prbs7Monitor()
        self.monitor31 = Prbs31Monitor()
        self.words31 = []            # (time_us, errors) against PRBS31
        self.checker_errors = 0
        self.lock_codes = None
        self.first_lock_us = None
        self.first_lock_band = None
        self.first_lock_fine = None
        self.losses = []             # (time_us, snapshot) at every end of LOCKED
        self.relocks = []            # time_us of every LOCKED after a loss
        self.restarts = []           # (time_us, snapshot) at the first START after every loss
        self.reads = {}              # label: registers read through the port by an action
        self.sd_forced = None        # (level, until_ps) while an action holds sd
        self.fine_in_lock = None     # fine output at the last sample in LOCKED
        self.sd_driven = 0           # level on sd, which the test sets to 0 at reset
        self.band_at_fine_start = None
        self.good_words_after_lock = 0
        self.clock_periods = 0
        self.last_state = None

    def snapshot(self):
        """Evidence held in the logic, peeked without the register port."""
        dut = self.dut
        return {
            "error_count": code(dut.register_block.error_count),
            "loss_count": code(dut.sequencer.loss_count),
            "attempts": code(dut.sequencer.attempts),
            "first_failure": code(dut.sequencer.first_failure),
            "failure": code(dut.failure),
            "fine": self.fine_in_lock,
        }

    def due_actions(self, time_us):
        """Actions whose time has come, each taken once."""
        due = []
        for action in self.actions:
            if "taken_us" in action:
                continue
            if action["after"] == "reset":
                start = 0.0
            elif action["after"] == "lock":
                start = self.first_lock_us
            elif action["after"] == "relock":
                index = action.get("index", 1)
                start = self.relocks[index - 1] if len(self.relocks) >= index else None
            else:
                raise ValueError(f"action trigger {action['after']!r} is neither reset, lock nor relock")
            if start is not None and time_us >= start + action["delay_us"]:
                action["taken_us"] = time_us
                due.append(action)
        return due

    def take(self, action, time_us):
        for option, value in action.get("plant", {}).items():
            self.plant.set(option, value)
        if "write" in action:
            address, value = action["write"]
            cocotb.start_soon(register_writes(self.dut, [[time_us, address, value]]))
        if "read" in action:
            cocotb.start_soon(self.read_all(action["read"]))
        if "sd" in action:
            self.sd_forced = (action["sd"], now_ps() + action["duration_ns"] * 1e3)

    async def read_all(self, label):
        self.reads[label] = [await register_read(self.dut, address) for address in range(REGISTER_COUNT)]

    def sample(self):
        """Read the outputs just before a rising edge of clk_div4."""
        dut = self.dut
        values = {name: code(handle) for name, handle in self.outputs}
        missing = [name for name, value in values.items() if value is None]
        if missing and now_ps() > RESET_RELEASE_PS:
            self.unknown_output = f"unknown value on {', '.join(missing)} at {now_ps() / 1e6:.3f} us"
            self.finished = True
            self.outcome = "unknown output"
            return None
        state = code(dut.sequencer.state)
        time_us = (now_ps() - RESET_RELEASE_PS) / 1e6

        if now_ps() > RESET_RELEASE_PS and (state, values["failure"]) != self.last_state:
            self.states.append((time_us, state, values["failure"]))
            if self.last_state is not None and self.last_state[0] == STATE_LOCKED \
                    and state != STATE_LOCKED:
                self.losses.append((time_us, self.snapshot()))
            if state == STATE_START and len(self.losses) > len(self.restarts):
                self.restarts.append((time_us, self.snapshot()))
            if state == STATE_LOCKED and len(self.losses) > len(self.relocks):
                self.relocks.append(time_us)
                if self.finish == "relock_state":
                    self.stop("relocked")
            self.last_state = (state, values["failure"])

        if values["word_valid"] and now_ps() > RESET_RELEASE_PS:
            errors = self.monitor.errors(values["word"])
            self.words31.append((time_us, self.monitor31.errors(values["word"])))
            count = code(dut.register_block.error_count)
            errors += max(0, (count or 0) - self.checker_errors)
            self.checker_errors = count or 0
            self.words.append((time_us, values["locked"], errors))
            if values["locked"]:
                if self.first_lock_us is None:
                    self.first_lock_us = time_us
                    self.first_lock_band = values["band"]
                    self.first_lock_fine = values["fine"]
                if self.lock_codes is None:
                    self.lock_codes = (values["band"], values["fine"])
                self.good_words_after_lock = self.good_words_after_lock + 1 if errors == 0 else 0
                if self.good_words_after_lock >= REQUIRED_WORDS:
                    if self.finish == "lock" or (self.finish == "relock"
                                                 and len(self.relocks) >= self.finish_relocks):
                        self.stop("locked")
            else:
                self.lock_codes = None
                self.good_words_after_lock = 0

        if self.finish == "attempts" and (code(dut.sequencer.attempts) or 0) >= self.finish_attempts:
            self.stop("attempts")
        if self.lock_limit_us is not None and self.first_lock_us is None and time_us > self.lock_limit_us:
            self.stop("limit")

        if state == STATE_LOCKED:
            self.fine_in_lock = values["fine"]

        if state == STATE_FINE and self.band_at_fine_start is None:
            self.band_at_fine_start = values["band"]

        for action in self.due_actions(time_us):
            self.take(action, time_us)

        if self.clock_periods % 2 == 0 and now_ps() >= RESET_RELEASE_PS:
            self.trace.append((time_us, values["band"], values["fine"], values["cdr_en"],
                               self.plant.phase_ui(), state))
        return values

    def stop(self, outcome):
        if not self.stopping:
            self.stopping = True
            self.outcome = outcome

    async def word_clock(self):
        """Drives clk_div4 and the slice's outputs until the run ends.

        The clock keeps running while the registers are read at the end, because the watchdog
        would otherwise end a lock that the case is about to read back.
        """
        dut = self.dut
        launch_ps = self.plant.word_launch_ps()
        edge_ps = float(now_ps())
        while not self.finished and edge_ps < self.limit_ps + (1e6 if self.stopping else 0.0):
            values = self.sample()
            if values is None:
                break
            self.clock_periods += 1
            band = values["band"] if values["band"] is not None else 16
            fine = values["fine"] if values["fine"] is not None else 128
            cdr_en = values["cdr_en"] or 0
            result = self.plant.word(band, fine, cdr_en)
            detected = self.plant.signal_detect()
            if self.sd_forced is not None:
                if now_ps() < self.sd_forced[1]:
                    detected = self.sd_forced[0]
                else:
                    self.sd_forced = None
            if detected != self.sd_driven:
                dut.sd.value = detected
                self.sd_driven = detected
            if result is None:
                edge_ps += self.plant.period_ps()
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
            if edge_ps >= self.limit_ps:
                self.stop(self.outcome)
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
    dut.sd.value = 0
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

    # The registers are read with the clock still running, then the clock stops.
    while not run.stopping and not run.finished:
        await FallingEdge(dut.ref_clk)
    end_us = (now_ps() - RESET_RELEASE_PS) / 1e6
    registers = [await register_read(dut, address) for address in range(REGISTER_COUNT)]
    run.finished = True
    await clock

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
        "states": run.states,
        "first_lock_us": run.first_lock_us,
        "first_lock_band": run.first_lock_band,
        "first_lock_fine": run.first_lock_fine,
        "loss_us": run.losses[0][0] if run.losses else None,
        "loss_snapshot": run.losses[0][1] if run.losses else None,
        "relock_us": run.relocks[0] if run.relocks else None,
        "losses": run.losses,
        "relocks": run.relocks,
        "restarts": run.restarts,
        "reads": run.reads,
        "prbs31_words": run.words31,
        "actions": [action | {"taken": "taken_us" in action} for action in run.actions],
    }
    (work / "result.json").write_text(json.dumps(result, indent=1))
    run.plant.close()
