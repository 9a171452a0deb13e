# ----------------------------------------------------------------------------
# reference.py: clock-by-clock reference of the sequencer's ports
# ----------------------------------------------------------------------------
from dataclasses import dataclass

SLOTS          = 17
LAST_SLOT      = SLOTS - 1
PHASES         = 4
RELEASE_FRAMES = 5
RELOCK_FRAMES  = 8
UNIT           = 256
CODE_RESET     = 16
LENGTH_RESET   = 120
ADDR_LENGTH    = 17
TRIP_WINDOWS   = 4
LOCK_WINDOWS   = 16
RETRIES        = 3
SYNC_STAGES    = 2
ALL_ROWS       = (1 << SLOTS) - 1

CALIBRATE  = "calibrate"
RELEASE    = "release"
RELOCK     = "relock"
CONTINUOUS = "continuous"
STOP       = "stop"
SCANNING   = (RELOCK, CONTINUOUS)

OUTPUTS = ("sel_n", "code", "win", "pr_cal", "sample", "slot", "valid", "alarm")


@dataclass
class Inputs:
    rst_n:    int = 1
    cal:      int = 0
    stop:     int = 0
    stop_row: int = 0
    cfg_we:   int = 0
    cfg_addr: int = 0
    cfg_data: int = 0
    lim_hi:   int = 0
    lim_lo:   int = 0


@dataclass
class Position:
    mode:  str
    slot:  int
    phase: int
    frame: int
    edges: int


def deselect_all_but(row):
    return ALL_ROWS & ~(1 << row)


class SequencerReference:
    """The sequencer's ports, advanced by one call per clk edge."""

    def __init__(self):
        self.assert_reset()

    # ---- reset ---------------------------------------------------------------
    def assert_reset(self):
        self.released_edges = 0
        self.position       = Position(CALIBRATE, 0, 0, 0, 0)
        self.codes          = [CODE_RESET] * SLOTS
        self.length         = LENGTH_RESET
        self.cal_stages     = [0] * SYNC_STAGES
        self.stop_stages    = [0] * SYNC_STAGES
        self.code_held      = CODE_RESET
        self.window_shut    = False
        self.early          = False
        self.limit_strobed  = False
        self.limit_seen     = False
        self.limit_run      = 0
        self.clear_run      = 0
        self.auto_passes    = 0
        self.alarm          = False

    @property
    def in_reset(self):
        return self.released_edges < SYNC_STAGES

    # ---- limit detector ----------------------------------------------------------
    def armed(self):
        return self.position.mode == CONTINUOUS

    def limit_judged(self):
        return self.armed() and self.limit_strobed

    def trips(self):
        return self.limit_judged() and self.limit_seen and self.limit_run == TRIP_WINDOWS - 1

    def relocks(self):
        return self.limit_judged() and not self.limit_seen and self.clear_run == LOCK_WINDOWS - 1

    def starts_pass(self):
        return self.trips() and not self.alarm and self.auto_passes < RETRIES

    # ---- next slot and mode ------------------------------------------------------
    def following(self, stop_row):
        now         = self.position
        cal_request  = self.cal_stages[-1]
        stop_request = self.stop_stages[-1]
        held_row     = min(stop_row, LAST_SLOT)
        slot_ends    = now.phase == PHASES - 1
        frame_ends   = slot_ends and now.slot == LAST_SLOT

        mode  = now.mode
        phase = (now.phase + 1) % PHASES
        slot  = now.slot
        frame = now.frame
        edges = 0
        if slot_ends:
            slot = 0 if frame_ends else now.slot + 1

        if now.mode == CALIBRATE:
            slot, frame = 0, 0
            edges = now.edges + 1
            units = self.length if self.length else 256
            if edges % UNIT == 0 and edges // UNIT >= units:
                mode, phase = RELEASE, 0
        elif now.mode == RELEASE and frame_ends:
            frame = now.frame + 1
            if now.frame == RELEASE_FRAMES - 1:
                mode, frame = RELOCK, 0
        elif now.mode == RELOCK and frame_ends:
            frame = (now.frame + 1) % 8
            if now.frame == RELOCK_FRAMES - 1:
                if stop_request:
                    mode, slot = STOP, held_row
                else:
                    mode = CONTINUOUS
        elif now.mode == CONTINUOUS and slot_ends and stop_request:
            mode, slot = STOP, held_row
        elif now.mode == STOP:
            slot = now.slot
            if not stop_request:
                mode, phase, slot = CALIBRATE, 0, 0

        if self.starts_pass() or cal_request:
            mode, phase, slot, edges = CALIBRATE, 0, 0, 0
        return Position(mode, slot, phase, frame, edges)

    # ---- clk edges -----------------------------------------------------------------
    def rising_edge(self, inputs):
        if not inputs.rst_n:
            self.assert_reset()
            return
        if self.in_reset:
            self.released_edges += 1
            return

        nxt = self.following(inputs.stop_row)

        # limit detector
        starts = self.starts_pass()
        trips = self.trips()
        relocks = self.relocks()
        judged = self.limit_judged()
        if not self.armed():
            self.limit_run, self.clear_run = 0, 0
        elif judged and self.limit_seen:
            self.limit_run = (self.limit_run + 1) % TRIP_WINDOWS
            self.clear_run = 0
        elif judged:
            self.limit_run = 0
            self.clear_run = min(self.clear_run + 1, LOCK_WINDOWS)
        if self.cal_stages[-1]:
            self.auto_passes, self.alarm = 0, False
        elif starts:
            self.auto_passes += 1
        elif trips:
            self.alarm = True
        elif relocks:
            self.auto_passes = 0
        strobe = self.armed() and self.position.slot == 1 and self.position.phase == 0
        if strobe:
            self.limit_seen = bool(inputs.lim_hi or inputs.lim_lo)
        self.limit_strobed = strobe

        # the code is loaded with the select, from the registers before this edge
        if nxt.phase == 0:
            self.code_held = self.codes[0 if nxt.mode == RELEASE else nxt.slot]

        if inputs.cfg_we:
            if inputs.cfg_addr <= LAST_SLOT:
                self.codes[inputs.cfg_addr] = inputs.cfg_data & 0x1F
            elif inputs.cfg_addr == ADDR_LENGTH:
                self.length = inputs.cfg_data & 0xFF

        self.cal_stages  = [inputs.cal] + self.cal_stages[:-1]
        self.stop_stages = [inputs.stop] + self.stop_stages[:-1]
        self.position = nxt

    def falling_edge(self, inputs):
        if not inputs.rst_n:
            self.assert_reset()
            return
        if self.in_reset:
            return
        now = self.position
        self.window_shut = self.window_rises() and now.phase == PHASES - 1
        nxt = self.following(inputs.stop_row)
        self.early = (now.phase == PHASES - 1 and now.slot == LAST_SLOT and
                      now.mode in SCANNING and nxt.mode in SCANNING and nxt.slot == 0)

    # ---- ports ----------------------------------------------------------------------
    def window_rises(self):
        now = self.position
        return now.mode in SCANNING and now.slot == 0 and (now.phase == PHASES - 1 or now.mode == RELOCK)

    def outputs(self):
        now = self.position
        calibrating = now.mode == CALIBRATE
        settling = now.mode == RELEASE and now.frame != RELEASE_FRAMES - 1
        selects = ALL_ROWS if now.mode == RELEASE else deselect_all_but(now.slot)
        return {
            "sel_n":  deselect_all_but(0) if self.early else selects,
            "code":   self.codes[0] if self.early else self.code_held,
            "win":    int(calibrating or (self.window_rises() and not self.window_shut)),
            "pr_cal": int(calibrating or settling),
            "sample": int(now.phase == PHASES - 1 and not self.early),
            "slot":   now.slot,
            "valid":  int(now.mode in (CONTINUOUS, STOP)),
            "alarm":  int(self.alarm),
        }
