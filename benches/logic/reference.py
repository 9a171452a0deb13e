# ----------------------------------------------------------------------------
# reference.py: clock-by-clock reference of the sequencer's ports
# ----------------------------------------------------------------------------
from dataclasses import dataclass

SLOTS           = 17
LAST_SLOT       = SLOTS - 1
PHASES          = 4
RELEASE_FRAMES  = 5
FINE_FRAMES     = 10
UNIT            = 256
CODE_RESET      = 16
LENGTH_RESET    = 120
ADDR_LENGTH     = 17
WINDOW_START    = 2              # continuous and fine window from phase 2's falling edge (244 ns)
COARSE_START    = 1              # coarse window from phase 1 (98 ns)
IN_RANGE_CLOSES = 8
COARSE_LIMIT    = 16
OUT_OF_RANGE    = 2
RETRIES         = 3
SYNC_STAGES     = 2
ALL_ROWS        = (1 << SLOTS) - 1

CALIBRATE  = "calibrate"
RELEASE    = "release"
COARSE     = "coarse"
FINE       = "fine"
CONTINUOUS = "continuous"
UNLOCKED   = "unlocked"
STOP       = "stop"
SCANNING   = (COARSE, FINE, CONTINUOUS, UNLOCKED)
JUDGED     = (COARSE, CONTINUOUS)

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
    range_hi: int = 0
    range_lo: int = 0


@dataclass
class Position:
    mode:  str
    slot:  int
    phase: int
    frame: int
    edges: int


def deselect_all_but(row):
    return ALL_ROWS & ~(1 << row)


def selected_row(mode, slot):
    """The row selected in a slot: the coarse part selects the calibration row in slot 16 too."""
    return 0 if mode == COARSE and slot == LAST_SLOT else slot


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
        self.held_row       = 0
        self.code_held      = CODE_RESET
        self.valid          = False
        self.window_shut    = False
        self.window_late    = False
        self.early          = False
        self.out_of_range   = False
        self.closes         = 0
        self.in_range_run   = 0
        self.out_run        = 0
        self.auto_passes    = 0
        self.alarm          = False

    @property
    def in_reset(self):
        return self.released_edges < SYNC_STAGES

    # ---- range detector ------------------------------------------------------------
    def verdict(self):
        now = self.position
        return now.mode in JUDGED and now.slot == 1 and now.phase == PHASES - 1

    def coarse_done(self):
        return self.in_range_run == IN_RANGE_CLOSES

    def relock_request(self):
        return (self.verdict() and self.position.mode == CONTINUOUS and self.out_of_range
                and self.out_run == OUT_OF_RANGE - 1)

    def gives_up(self):
        return (self.verdict() and self.position.mode == COARSE and self.out_of_range
                and self.closes >= COARSE_LIMIT - 1)

    def starts_pass(self):
        return self.gives_up() and self.auto_passes != RETRIES

    # ---- next slot and mode ------------------------------------------------------
    def following(self):
        now          = self.position
        cal_request  = self.cal_stages[-1]
        stop_request = self.stop_stages[-1]
        held_row     = min(self.held_row, LAST_SLOT)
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
                mode, frame = COARSE, 0
        elif now.mode == COARSE and frame_ends and self.coarse_done():
            mode, frame = FINE, 0
        elif now.mode == FINE and frame_ends:
            frame = (now.frame + 1) % 16
            if now.frame == FINE_FRAMES - 1:
                if stop_request:
                    mode, slot = STOP, held_row
                else:
                    mode = CONTINUOUS
        elif now.mode in (CONTINUOUS, UNLOCKED) and slot_ends and stop_request:
            mode, slot = STOP, held_row
        elif self.relock_request():
            mode = COARSE
        elif now.mode == STOP:
            slot = now.slot
            if not stop_request:
                mode, phase, slot = CALIBRATE, 0, 0

        if self.gives_up():
            mode = UNLOCKED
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

        now = self.position
        nxt = self.following()
        slot_edge = nxt.phase == 0
        changes = slot_edge and nxt.mode != now.mode

        # range detector and recovery
        starts = self.starts_pass()
        gives_up = self.gives_up()
        verdict = self.verdict()
        if changes:
            self.closes, self.in_range_run, self.out_run = 0, 0, 0
        elif verdict and now.mode == COARSE:
            self.closes = min(self.closes + 1, COARSE_LIMIT)
            if self.out_of_range:
                self.in_range_run = 0
            elif not self.coarse_done():
                self.in_range_run += 1
        elif verdict:
            self.out_run = self.out_run + 1 if self.out_of_range else 0
        if self.cal_stages[-1]:
            self.auto_passes, self.alarm = 0, False
        elif starts:
            self.auto_passes += 1
        elif gives_up:
            self.alarm = True
        elif slot_edge and now.mode == COARSE and nxt.mode == FINE:
            self.auto_passes = 0
        if now.mode in JUDGED and now.slot == 1 and now.phase == 0:
            self.out_of_range = bool(inputs.range_hi or inputs.range_lo)

        # the code is loaded with the select, from the registers before this edge
        if slot_edge:
            self.code_held = self.codes[0 if nxt.mode == RELEASE else selected_row(nxt.mode, nxt.slot)]
            if nxt.mode == CONTINUOUS:
                self.valid = True
            elif nxt.mode == STOP:
                self.valid = self.valid if now.mode == STOP else now.mode != UNLOCKED
            else:
                self.valid = False

        if inputs.cfg_we:
            if inputs.cfg_addr <= LAST_SLOT:
                self.codes[inputs.cfg_addr] = inputs.cfg_data & 0x1F
            elif inputs.cfg_addr == ADDR_LENGTH:
                self.length = inputs.cfg_data & 0xFF

        # stop_row is taken as the synchronised stop request rises
        if self.stop_stages[0] and not self.stop_stages[1]:
            self.held_row = inputs.stop_row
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
        self.window_late = self.window_rises()
        nxt = self.following()
        self.early = (now.phase == PHASES - 1 and now.slot == LAST_SLOT and
                      now.mode in SCANNING and nxt.mode in SCANNING and nxt.slot == 0)

    # ---- ports ----------------------------------------------------------------------
    def window_rises(self):
        now = self.position
        start = COARSE_START if now.mode == COARSE else WINDOW_START
        return now.mode in SCANNING and now.slot == 0 and now.phase >= start

    def outputs(self):
        now = self.position
        calibrating = now.mode == CALIBRATE
        settling = now.mode == RELEASE and now.frame != RELEASE_FRAMES - 1
        if now.mode == RELEASE:
            selects = ALL_ROWS
        else:
            selects = deselect_all_but(selected_row(now.mode, now.slot))
        return {
            "sel_n":  deselect_all_but(0) if self.early else selects,
            "code":   self.codes[0] if self.early else self.code_held,
            "win":    int(calibrating or (self.window_rises() and (now.mode == COARSE or self.window_late)
                                            and not self.window_shut)),
            "pr_cal": int(calibrating or settling),
            "sample": int(now.phase == PHASES - 1 and not self.early),
            "slot":   now.slot,
            "valid":  int(self.valid),
            "alarm":  int(self.alarm),
        }
