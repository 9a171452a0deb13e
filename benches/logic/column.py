# ----------------------------------------------------------------------------
# column.py: servo HOLD, COL and range detector, per clk half-period
# ----------------------------------------------------------------------------
# Levels are in mV: HOLD as the servo's correction, COL from VCM. A supply step
# asks HOLD for 9 mV a mV, until a pass recharges the gates to the new V1.

HOLD_PER_SUPPLY = 9.0            # HOLD needed a mV of supply step
COL_PER_HOLD    = 15.0           # COL a mV of HOLD error
RAIL_MV         = 900.0          # COL clipped at the rails
THRESHOLD_MV    = 150.0          # range detector, either side of VCM
AUTHORITY_UP    = 300.0          # servo leg's reach in HOLD
AUTHORITY_DOWN  = -150.0
SLEW_MV         = 1.4            # HOLD a half period of open window, out of the linear range
CORRECTION      = 0.1            # fraction of the HOLD error a half period, in the linear range


class ColumnModel:
    """HOLD walked by the servo window, COL that follows it, and the range detector."""

    def __init__(self):
        self.hold          = 0.0
        self.supply_mv     = 0.0
        self.calibrated_mv = 0.0
        self.fault_mv      = 0.0
        self.range_hi      = 0
        self.range_lo      = 0

    def demand(self):
        return HOLD_PER_SUPPLY * (self.supply_mv - self.calibrated_mv) + self.fault_mv

    def col(self):
        return max(-RAIL_MV, min(RAIL_MV, COL_PER_HOLD * (self.demand() - self.hold)))

    def half_period(self, window_open, pseudo_resistors_low):
        # Under calibration the gates recharge to V1 at the present supply, so
        # a pass removes a supply step. A fault is what no pass removes.
        if pseudo_resistors_low:
            self.calibrated_mv = self.supply_mv
        if window_open:
            error = self.demand() - self.hold
            self.hold += max(-SLEW_MV, min(SLEW_MV, CORRECTION * error))
            self.hold = max(AUTHORITY_DOWN, min(AUTHORITY_UP, self.hold))

    def strobe(self):
        level = self.col()
        self.range_hi = int(level > THRESHOLD_MV)
        self.range_lo = int(level < -THRESHOLD_MV)
