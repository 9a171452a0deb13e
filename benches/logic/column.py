# ----------------------------------------------------------------------------
# column.py: servo HOLD and limit detector of the column, per clk half-period
# ----------------------------------------------------------------------------
# HOLD is in units of the servo leg's authority, so +-1 is +-30% of the column
# current. The demand on it is the offset that the servo must cancel.

STEP_GAIN          = 1.0 / 8.0   # correction per half clk period of open window
LIMIT              = 0.95        # detector thresholds, near the ends of authority
AUTHORITY_MV       = 19.0        # supply change that uses the whole authority


class ColumnModel:
    """The column as the limit detector sees it: HOLD and its two comparators."""

    def __init__(self):
        self.hold          = 0.0
        self.supply_mv     = 0.0
        self.calibrated_mv = 0.0
        self.fault         = 0.0
        self.lim_hi        = 0
        self.lim_lo        = 0

    def demand(self):
        return (self.supply_mv - self.calibrated_mv) / AUTHORITY_MV + self.fault

    def half_period(self, window_open, pseudo_resistors_low):
        # Under calibration the gates recharge to V1 at the present supply, so
        # a pass removes the supply step. A fault is what no pass removes.
        if pseudo_resistors_low:
            self.calibrated_mv = self.supply_mv
        if window_open:
            self.hold += STEP_GAIN * (self.demand() - self.hold)
            self.hold = max(-1.0, min(1.0, self.hold))

    def strobe(self):
        self.lim_hi = int(self.hold >= LIMIT)
        self.lim_lo = int(self.hold <= -LIMIT)
