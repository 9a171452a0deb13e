# ----------------------------------------------------------------------------
# model.py: behavioural model of the column from block simulations
# ----------------------------------------------------------------------------
import argparse
import cmath
import json
import math
import re
import resource
import sys
from dataclasses import asdict, dataclass, fields
from pathlib import Path

from . import ngspice
from .ngspice import ROOT, SimulationError
from .scanwave import CLOCK_NS, FRAME_NS, READ_NS, SLOT_NS, WINDOW_CLOSE_NS, WINDOW_OPEN_NS

# ---- constants ---------------------------------------------------------------
BOLTZMANN = 1.380649e-23
ELECTRODE_SERIES = 3.18e3
ELECTRODE_R = 725e3
ELECTRODE_C = 620e-12
SIGNAL_HZ = 1e3
BAND_HZ = (10.0, 10e3)
ROW_RATE_HZ = 1e9 / FRAME_NS
ROW_NYQUIST_HZ = ROW_RATE_HZ / 2
WIDE_HZ = 100e6
NOISE_POINTS = 8
WINDOW_S = (WINDOW_CLOSE_NS - WINDOW_OPEN_NS) * 1e-9
EARLY_SELECT_NS = WINDOW_CLOSE_NS            # calibration row selected this far into slot 16
READ_S = READ_NS * 1e-9
DRIFT_K_PER_S = 1.0 / 60.0
M1_W_UM, M1_L_UM = 400.0, 0.5
AVT_MV_UM = 5.856
STOP_ROW = 8


class ModelError(RuntimeError):
    pass


# ---- parameters ----------------------------------------------------------------

@dataclass
class Parameters:
    """Small-signal parameters of the stopped column, each from a block simulation at one corner."""
    temp_c: float
    gm_s: float             # selected row into a held COL, per volt at its gate
    cin_f: float            # coupling capacitor, from its current and voltage
    gate_g_s: float         # gate admittance to AC ground at 1 kHz, real part
    gate_c_f: float         # and its capacitance, COL free as in a stop
    g_rcol_s: float         # R_col
    g_legs_s: float         # fixed and servo legs
    g_cascode_s: float      # selected M2 cascode with M1 under it
    g_dac_s: float          # trim DAC at code 16
    g_servo_s: float        # servo's COL input in hold
    g_buffer_s: float       # follower's input
    c_col_f: float          # every block's capacitance at COL
    buffer_gain: float      # follower at 1 kHz into 2 pF
    buffer_tau_s: float     # follower's pole into 2 pF
    gm_hold_s: float        # servo leg, per volt at HOLD
    c_hold_f: float         # capacitance at HOLD with the window shut
    gm_ota_s: float         # servo OTA into HOLD, window open
    lsb_a: float            # trim DAC step at code 16
    r0_row_ohm: float       # pseudo-resistor of row 8
    r0_cal_ohm: float       # pseudo-resistor of the calibration row
    dv1_dt: float           # V1 against temperature (V/K)
    gate_supply: float      # gate's share of a VDD change at 1 kHz
    noise_band_in_v: float  # input-referred, 10 Hz to 10 kHz, stop mode
    noise_nyquist_out_v: float  # at OUT, 10 Hz to the row's Nyquist frequency
    noise_wide_out_v: float     # at OUT, 10 Hz to 100 MHz
    noise_cal_wide_out_v: float  # at OUT, calibration row selected, 10 Hz to 100 MHz

    @classmethod
    def from_figures(cls, values):
        """Parameters from a block run's printed figures. Missing, non-finite or unphysical values raise."""
        names = [field.name for field in fields(cls)]
        found = dict(zip(names, ngspice.require(values, *names)))
        signed = ("temp_c", "dv1_dt", "gate_supply", "gate_g_s", "g_servo_s", "g_buffer_s")
        positive = [name for name in names if name not in signed and found[name] <= 0]
        if positive:
            raise ModelError(f"non-positive block figures: {', '.join(positive)}")
        if not 0 < found["buffer_gain"] < 1.2 or not 0 <= found["gate_supply"] < 1.5:
            raise ModelError("follower gain or the gate's supply share is out of any sane range")
        if abs(found["g_servo_s"]) > 1e-7 or abs(found["g_buffer_s"]) > 1e-7:
            raise ModelError("the servo's or the follower's input conducts like a resistor")
        return cls(**found)

    @classmethod
    def load(cls, path):
        try:
            values = json.loads(Path(path).read_text())
        except (OSError, ValueError) as error:
            raise ModelError(f"cannot read model parameters {path}: {error}") from error
        if not isinstance(values, dict):
            raise ModelError(f"{path}: not a table of parameters")
        return cls.from_figures({key: float(value) for key, value in values.items()
                                 if isinstance(value, (int, float))})

    def save(self, path):
        Path(path).write_text(json.dumps(asdict(self), indent=1) + "\n")


# ---- gain ----------------------------------------------------------------------

def electrode_impedance(frequency):
    """3.18 kOhm in series with 725 kOhm parallel 620 pF."""
    omega = 2 * math.pi * frequency
    return ELECTRODE_SERIES + 1 / (1 / ELECTRODE_R + 1j * omega * ELECTRODE_C)


def coupling(frequency, cin, gate_g, gate_c, electrode=None):
    """Gate voltage per volt at the electrode's source: Cin against the gate's admittance."""
    omega = 2 * math.pi * frequency
    z_electrode = electrode_impedance(frequency) if electrode is None else electrode
    z_cin = 1 / (1j * omega * cin)
    z_gate = 1 / (gate_g + 1j * omega * gate_c)
    return z_gate / (z_electrode + z_cin + z_gate)


def output_conductance(p):
    """Everything at COL: R_col, both legs, the cascode, the DAC, the servo and the follower."""
    return (p.g_rcol_s + p.g_legs_s + p.g_cascode_s + p.g_dac_s + p.g_servo_s
            + p.g_buffer_s)


def column_impedance(frequency, p):
    return 1 / (output_conductance(p) + 2j * math.pi * frequency * p.c_col_f)


def buffer_response(frequency, p):
    return p.buffer_gain / (1 + 2j * math.pi * frequency * p.buffer_tau_s)


def response(frequency, p):
    """OUT per volt at the electrode's source, stop mode, complex. The sign is the column's: inverting."""
    return (-coupling(frequency, p.cin_f, p.gate_g_s, p.gate_c_f) * p.gm_s * column_impedance(frequency, p)
            * buffer_response(frequency, p))


def gain_db(p, frequency=SIGNAL_HZ):
    return 20 * math.log10(abs(response(frequency, p)))


# ---- settling and crosstalk ----------------------------------------------------------

def tau_column(p):
    return p.c_col_f / output_conductance(p)


def residual(t, tau1, tau2):
    """Share of a step still missing at t after two poles in cascade."""
    if tau1 <= 0 or t < 0:
        raise ModelError("a settling residual needs a positive time constant and time")
    if tau2 <= 0:
        return math.exp(-t / tau1)
    if abs(tau1 - tau2) < 1e-6 * tau1:
        return (1 + t / tau1) * math.exp(-t / tau1)
    return (tau1 * math.exp(-t / tau1) - tau2 * math.exp(-t / tau2)) / (tau1 - tau2)


def isolation_db(share):
    """Isolation in dB from the share of the previous row that a read still carries."""
    if not 0 < share < 1:
        raise ModelError(f"a residual share must lie between 0 and 1, got {share}")
    return -20 * math.log10(share)


# ---- servo -----------------------------------------------------------------------

def hold_to_col(p):
    """COL per volt at HOLD, through the servo leg."""
    return p.gm_hold_s / output_conductance(p)


def servo_correction(p):
    """Share of the calibration row's error removed in one window, COL taken as following HOLD at once."""
    rate = p.gm_ota_s * hold_to_col(p) / p.c_hold_f
    return 1 - math.exp(-rate * WINDOW_S)


def window_share(tau_s, open_s=(SLOT_NS - EARLY_SELECT_NS + WINDOW_OPEN_NS) * 1e-9,
                 close_s=(SLOT_NS - EARLY_SELECT_NS + WINDOW_CLOSE_NS) * 1e-9):
    """Share of row 16's change at COL that the servo nulls into every row.

    The calibration row is selected early in slot 16, so the window sees row 16's residual from open_s
    to close_s after that select, and the loop nulls its average over the window."""
    if tau_s <= 0 or not 0 <= open_s < close_s:
        raise ModelError("a window share needs a positive time constant and an open window")
    return tau_s * (math.exp(-open_s / tau_s) - math.exp(-close_s / tau_s)) / (close_s - open_s)


def sampled_share(correction):
    """rms of a first-order sampled loop's output per rms of its white input samples."""
    if not 0 < correction < 2:
        raise ModelError(f"a sampled loop needs a correction between 0 and 2, got {correction}")
    return math.sqrt(correction / (2 - correction))


def hold_noise_col(p):
    """kT/C of the hold at COL. The loop sees C_H through its gain, so COL carries gain times kT/C_H."""
    return math.sqrt(BOLTZMANN * (p.temp_c + 273.15) * hold_to_col(p) / p.c_hold_f)


# ---- noise estimates -------------------------------------------------------------------

def band_share(band=BAND_HZ, nyquist=ROW_NYQUIST_HZ):
    """Share of a white sampled noise that falls in the band."""
    return (band[1] - band[0]) / nyquist


def continuous_noise(p):
    """Input-referred noise in the band while scanning, each part in Vrms (an estimate)."""
    gain = abs(response(SIGNAL_HZ, p))
    share = band_share()
    correction = servo_correction(p)
    folded = max(p.noise_wide_out_v ** 2 - p.noise_nyquist_out_v ** 2, 0.0)
    parts = {
        "stop": p.noise_band_in_v,
        "calibration_row": sampled_share(correction) * p.noise_cal_wide_out_v / gain * math.sqrt(share),
        "hold_ktc": hold_noise_col(p) * p.buffer_gain / gain * math.sqrt(share),
        "folded": math.sqrt(folded * share) / gain,
    }
    parts["total"] = math.sqrt(sum(value * value for value in parts.values()))
    return parts


# ---- offset, trim, drift and supply ------------------------------------------------------

def offset_sigma_col(p, area_um2=M1_W_UM * M1_L_UM, avt_mv_um=AVT_MV_UM):
    """One row's offset at COL from M1's threshold mismatch, in V."""
    return avt_mv_um * 1e-3 / math.sqrt(area_um2) * p.gm_s / output_conductance(p)


def trim_step(p):
    """Column step of one DAC code, in V."""
    return p.lsb_a / output_conductance(p)


def trim_reach_sigma(p):
    """Half the DAC range in units of the rows' offset sigma about the calibration row."""
    return 15.5 * trim_step(p) / (math.sqrt(2) * offset_sigma_col(p))


def gate_lag(p, r0_ohm, rate_k_per_s=DRIFT_K_PER_S):
    """A gate follows V1 through R0 on its capacitance, so a ramp leaves it behind by slope times tau."""
    return p.dv1_dt * rate_k_per_s * r0_ohm * (p.cin_f + p.gate_c_f)


def drift_col(p, rate_k_per_s=DRIFT_K_PER_S):
    """(common, row against the calibration row) COL moves of a temperature ramp, in V."""
    to_col = p.gm_s / output_conductance(p)
    common = gate_lag(p, p.r0_cal_ohm, rate_k_per_s) * to_col
    row = (gate_lag(p, p.r0_row_ohm, rate_k_per_s) - gate_lag(p, p.r0_cal_ohm, rate_k_per_s)) * to_col
    return common, row


def supply_sensitivity(p):
    """Input-referred supply change per supply change at 1 kHz. M1's source moves with VDD and its gate
    moves by gate_supply of it, so the row sees 1 - gate_supply of every supply change."""
    return (1 - p.gate_supply) / abs(coupling(SIGNAL_HZ, p.cin_f, p.gate_g_s, p.gate_c_f))


# ---- block simulations ------------------------------------------------------------------

SELECT_OFF = [slot for slot in range(17) if slot != STOP_ROW]


def rcol_line(netlist):
    """R_col's instance in the core's netlist (extracted or schematic), rewired from COL to RCOL."""
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise ModelError(f"cannot read {netlist}: {error}") from error
    core = re.search(r"(?ims)^\.subckt\s+column_core\b(.*?)^\.ends", text)
    if not core:
        raise ModelError(f"{netlist} holds no column_core")
    found = [line for line in core[1].splitlines()
             if re.match(r"(?i)^x\S*\s+\S+\s+COL\s+\S+\s+sky130_fd_pr__res_high_po", line)
             or re.match(r"(?i)^x\S*\s+COL\s+\S+\s+\S+\s+sky130_fd_pr__res_high_po", line)]
    if len(found) != 1:
        raise ModelError(f"column_core in {netlist} has {len(found)} poly resistors on COL, not one")
    words = found[0].split()
    words[0] = "xrcol_copy"
    words[1:4] = ["0" if word.upper() != "COL" else "RCOL" for word in words[1:4]]
    return " ".join(words)


def blocks_deck(header, netlist, vdd, temp, control=None):
    """The column's blocks in stop mode on row 8, each block's COL pin through its own ammeter.
    control replaces the model's analyses (and may add elements ahead of its .control)."""
    electrodes = [f"xe{row} S{row} IN{row} electrode" for row in range(1, 17) if row != STOP_ROW]
    sources = [f"vs{row} S{row} 0 0" for row in range(1, 17) if row != STOP_ROW]
    selects = [f"vseln{slot} SELN{slot} 0 {{vdd}}" for slot in SELECT_OFF]
    seln = " ".join(f"SELN{slot}" for slot in range(17))
    sel = " ".join(f"SEL{slot}" for slot in range(17))
    on = " ".join(f"ON{slot}" for slot in range(17))
    ins = " ".join(f"IN{row}" for row in range(1, 17))
    return "\n".join([
        "* model: block parameters of the column in stop mode on row 8",
        f".include {header}", f".temp {temp}", f".param vdd={vdd}", f".include {netlist}",
        f".include {ROOT}/benches/common/electrode.spice",
        "* the pseudo-resistors and the hold set DC levels here, not ngspice's junction gmin",
        ".option gmin=1e-15",
        "",
        "vdd  VDD  0 dc {vdd} ac 0",
        "iref VDD  IREF 5u",
        "vcm  VCMS 0 0.9",
        "rvcm VCMS VCM 10k",
        *electrodes, *sources,
        f"xe{STOP_ROW} S{STOP_ROW} PAD{STOP_ROW} electrode",
        f"vs{STOP_ROW} S{STOP_ROW} 0 dc 0 ac 1",
        f"vmin PAD{STOP_ROW} IN{STOP_ROW} 0",
        "",
        "xbias   VDD 0 IREF V1 V0 VBN VBD VCD VBO VBB bias_mirror",
        "xprbias VDD 0 V1 CAL VBO VPR pr_bias",
        f"xdriver VDD 0 V0 {seln} {sel} {on} row_driver",
        f"xcore   VDD 0 {ins} {sel} V1 VPR VBN HOLD COLC {on} column_core",
        "xdac    VDD 0 COLD B0 B1 B2 B3 B4 VBD VCD trim_dac",
        "xservo  VDD 0 COLS VCM WIN HOLD VBO servo",
        "xbuffer VDD 0 COLB OUT VBB out_buffer",
        "cload   OUT 0 2p",
        "vmcore  COL COLC 0",
        "vmdac   COL COLD 0",
        "vmservo COL COLS 0",
        "vmbuf   COL COLB 0",
        "",
        "* links that the deck opens or closes between analyses (1 mOhm or 1e15 Ohm)",
        "rhold   HOLD HOLD_SET 1e15",
        "vhold   HOLD_SET 0 dc 0.9 ac 0",
        "iinj    0    COL dc 0 ac 0",
        "rforce  COL  COL_SET 1e15",
        "vcol    COL_SET 0 dc 0.9 ac 0",
        "",
        f"vseln{STOP_ROW} SELN{STOP_ROW} 0 0",
        *selects,
        "vwin WIN 0 {vdd}",
        "vcal CAL 0 0",
        "vb0 B0 0 0", "vb1 B1 0 0", "vb2 B2 0 0", "vb3 B3 0 0", "vb4 B4 0 {vdd}",
        "",
        "* R_col's own device, alone on a source at COL's level",
        f"{rcol_line(netlist)}",
        "vrcol RCOL 0 dc 0.9 ac 0",
        "",
        "* 1 fA per volt of vtest into the calibration row's gate and row 8's",
        "vtest TEST 0 0",
        "gcal 0 xcore.gate0 TEST 0 1e-15",
        f"grow 0 xcore.gate{STOP_ROW} TEST 0 1e-15",
        "",
        control if control is not None else blocks_control(vdd),
        ".end", ""])


def blocks_control(vdd):
    """Analyses of the block deck. Each figure is echoed in the plot that makes it; the model's
    arithmetic is done in Python.

    COL stays free wherever the gates matter: forcing it changes the operating point's path so much
    that the gates, held only by their pseudo-resistors, can land at a false level. The core is read
    as a two-port instead (its COL current against its gate and COL voltages under two drives)."""
    gate = f"xcore.gate{STOP_ROW}"
    one = f"ac lin 1 {SIGNAL_HZ:g} {SIGNAL_HZ:g}"
    port = ["let {0}_i_re = real(i(vmcore))", "let {0}_i_im = imag(i(vmcore))",
            f"let {{0}}_g_re = real(v({gate}))", f"let {{0}}_g_im = imag(v({gate}))",
            "let {0}_c_re = real(v(COL))", "let {0}_c_im = imag(v(COL))"]
    def echo_port(name):
        lines = [line.format(name) for line in port]
        lines += [f'echo "{name}_{part} = $&{name}_{part}"' for part in
                  ("i_re", "i_im", "g_re", "g_im", "c_re", "c_im")]
        return "\n".join(lines)
    return f"""
.control
set num_threads=1

* ---- servo locked on row 8 with the window open ------------------------------------
op
let hold_lock_v = v(HOLD)
let col_lock_v = v(COL)
let v1_v = v(V1)
let gate_v = v({gate})
echo "hold_lock_v = $&hold_lock_v"
echo "col_lock_v = $&col_lock_v"
echo "v1_v = $&v1_v"
echo "gate_v = $&gate_v"
set hold_lock = "$&hold_lock_v"

* ---- stop: window shut, HOLD kept at the lock ----------------------------------------
alter vwin dc = 0
alter vhold dc = $hold_lock
alter rhold = 1m
op
let col_v = v(COL)
let stop_gate_v = v({gate})
echo "col_v = $&col_v"
echo "stop_gate_v = $&stop_gate_v"
set col_stop = "$&col_v"

* ---- input at row 8's electrode: transistor gain, the gate's divider, the core's port ----
{one}
let ac_gain_db = db(v(OUT) / v(S{STOP_ROW}))
let b_cin_s = imag(i(vmin) / (v(IN{STOP_ROW}) - v({gate})))
let gate_g_s = real(i(vmin) / v({gate}))
let b_gate_s = imag(i(vmin) / v({gate}))
echo "ac_gain_db = $&ac_gain_db"
echo "b_cin_s = $&b_cin_s"
echo "gate_g_s = $&gate_g_s"
echo "b_gate_s = $&b_gate_s"
{echo_port("input")}

* ---- current into COL: each block's admittance at 1 kHz and 1 MHz, the follower to 10 MHz ----
alter @vs{STOP_ROW}[acmag] = 0
alter @iinj[acmag] = 1
alter vrcol dc = $col_stop
alter @vrcol[acmag] = 1
ac dec 1 {SIGNAL_HZ:g} 10meg
let g_dac_s = real(i(vmdac)[0] / v(COL)[0])
let g_servo_s = real(i(vmservo)[0] / v(COL)[0])
let g_buffer_s = real(i(vmbuf)[0] / v(COL)[0])
let g_rcol_s = real(-i(vrcol)[0])
let b_col_1meg_s = imag((i(vmcore)[3] + i(vmdac)[3] + i(vmservo)[3] + i(vmbuf)[3]) / v(COL)[3])
let buffer_gain = mag(v(OUT)[0] / v(COL)[0])
let buffer_lag = imag((v(OUT)[0] / v(COL)[0]) / (v(OUT)[4] / v(COL)[4]))
echo "g_dac_s = $&g_dac_s"
echo "g_servo_s = $&g_servo_s"
echo "g_buffer_s = $&g_buffer_s"
echo "g_rcol_s = $&g_rcol_s"
echo "b_col_1meg_s = $&b_col_1meg_s"
echo "buffer_gain = $&buffer_gain"
echo "buffer_lag = $&buffer_lag"
alter @vrcol[acmag] = 0
{one}
{echo_port("inject")}
alter @iinj[acmag] = 0

* ---- HOLD driven: the servo leg and the hold capacitance ---------------------------------
alter @vhold[acmag] = 1
{one}
let b_hold_s = imag(-i(vhold))
echo "b_hold_s = $&b_hold_s"
{echo_port("hold")}
alter @vhold[acmag] = 0

* ---- VDD driven: the gate's share of a supply change ---------------------------------------
alter @vdd[acmag] = 1
{one}
let gate_supply = real(v({gate}) / v(VDD))
let ac_supply_out = mag(v(OUT))
echo "gate_supply = $&gate_supply"
echo "ac_supply_out = $&ac_supply_out"
alter @vdd[acmag] = 0

* ---- window open and HOLD free, current into COL: HOLD against COL -----------------------------
* A held HOLD would rail the OTA, so the loop stays closed and the OTA's current is read from
* HOLD's own capacitance.
alter vwin dc = {vdd}
alter rhold = 1e15
alter @iinj[acmag] = 1
{one}
let ota_re = real(v(HOLD) / v(COL))
let ota_im = imag(v(HOLD) / v(COL))
echo "ota_re = $&ota_re"
echo "ota_im = $&ota_im"
alter vwin dc = 0
alter rhold = 1m
alter @iinj[acmag] = 0

* ---- DAC step from code 16 to 17 ----------------------------------------------------------
op
let dac_16_a = i(vmdac)
let col_16_v = v(COL)
echo "dac_16_a = $&dac_16_a"
echo "col_16_v = $&col_16_v"
alter vb0 dc = {vdd}
op
let dac_17_a = i(vmdac)
let col_17_v = v(COL)
echo "dac_17_a = $&dac_17_a"
echo "col_17_v = $&col_17_v"
alter vb0 dc = 0

* ---- pseudo-resistors: the gates against +-1 fA ----------------------------------------------
dc vtest 0 1 0.5
let gate_cal_up = v(xcore.gate0)[2]
let gate_row_up = v({gate})[2]
echo "gate_cal_up = $&gate_cal_up"
echo "gate_row_up = $&gate_row_up"
dc vtest 0 -1 -0.5
let gate_cal_down = v(xcore.gate0)[2]
let gate_row_down = v({gate})[2]
echo "gate_cal_down = $&gate_cal_down"
echo "gate_row_down = $&gate_row_down"

* ---- noise spectra of row 8, and of the calibration row selected in its place ----------------
alter @vs{STOP_ROW}[acmag] = 1
noise v(OUT) vs{STOP_ROW} dec {NOISE_POINTS} {BAND_HZ[0]:g} {WIDE_HZ:g}
setplot previous
wrdata noise_row.txt onoise_spectrum inoise_spectrum
alter vseln{STOP_ROW} dc = {vdd}
alter vseln0 dc = 0
noise v(OUT) vs{STOP_ROW} dec {NOISE_POINTS} {BAND_HZ[0]:g} {WIDE_HZ:g}
setplot previous
wrdata noise_cal.txt onoise_spectrum
echo "noise_done = 1"

* ---- every row deselected, COL held at its stop level: R_col and the legs -----------------------
* No gate acts on COL here, so holding COL cannot move a figure through a gate's level.
alter vseln0 dc = {vdd}
alter vcol dc = $col_stop
alter rforce = 1m
alter @vcol[acmag] = 1
{one}
let y_core_off = real(i(vmcore))
echo "y_core_off = $&y_core_off"
.endc
"""


PORT = ("i", "g", "c")


def core_port(values, name):
    """(COL current into the core, gate voltage, COL voltage) of one drive, complex."""
    names = [f"{name}_{part}_{side}" for part in PORT for side in ("re", "im")]
    numbers = ngspice.require(values, *names)
    return tuple(complex(numbers[2 * index], numbers[2 * index + 1]) for index in range(len(PORT)))


def core_two_port(first, second):
    """The core's transconductance and COL admittance (Gm, Y) from two drives, each (i, v_gate, v_col),
    with i = Gm v_gate + Y v_col into its COL pin."""
    (i1, g1, c1), (i2, g2, c2) = first, second
    determinant = g1 * c2 - c1 * g2
    if abs(determinant) < 1e-30:
        raise ModelError("the core's two drives are not independent")
    return (i1 * c2 - c1 * i2) / determinant, (g1 * i2 - g2 * i1) / determinant


RAW = ["b_cin_s", "gate_g_s", "b_gate_s", "y_core_off", "g_rcol_s", "g_dac_s", "g_servo_s", "g_buffer_s",
       "b_col_1meg_s", "buffer_gain", "buffer_lag", "b_hold_s", "ota_re", "ota_im", "dac_16_a", "dac_17_a",
       "gate_row_up", "gate_row_down", "gate_cal_up", "gate_cal_down", "dv1_dt", "gate_supply",
       "noise_band_in_v", "noise_nyquist_out_v", "noise_wide_out_v", "noise_cal_wide_out_v"]


def block_parameters(values, temp):
    """The model's parameters from the block runs' printed figures."""
    raw = dict(zip(RAW, ngspice.require(values, *RAW)))
    omega = 2 * math.pi * SIGNAL_HZ
    gm, core = core_two_port(core_port(values, "input"), core_port(values, "inject"))
    current, gate, col = core_port(values, "hold")
    gm_hold = current - gm * gate - core * col
    return Parameters.from_figures({
        "temp_c": temp,
        "gm_s": gm.real,
        "cin_f": raw["b_cin_s"] / omega,
        "gate_g_s": raw["gate_g_s"],
        "gate_c_f": raw["b_gate_s"] / omega,
        "g_rcol_s": raw["g_rcol_s"],
        "g_legs_s": raw["y_core_off"] - raw["g_rcol_s"],
        "g_cascode_s": core.real - raw["y_core_off"],
        "g_dac_s": raw["g_dac_s"],
        "g_servo_s": raw["g_servo_s"],
        "g_buffer_s": raw["g_buffer_s"],
        "c_col_f": raw["b_col_1meg_s"] / (2 * math.pi * 1e6),
        "buffer_gain": raw["buffer_gain"],
        "buffer_tau_s": raw["buffer_lag"] / (2 * math.pi * 10e6),
        "gm_hold_s": gm_hold.real,
        "c_hold_f": raw["b_hold_s"] / omega,
        "gm_ota_s": raw["b_hold_s"] * abs(complex(raw["ota_re"], raw["ota_im"])),
        "lsb_a": raw["dac_17_a"] - raw["dac_16_a"],
        "r0_row_ohm": (raw["gate_row_up"] - raw["gate_row_down"]) / 2e-15,
        "r0_cal_ohm": (raw["gate_cal_up"] - raw["gate_cal_down"]) / 2e-15,
        "dv1_dt": raw["dv1_dt"],
        "gate_supply": raw["gate_supply"],
        "noise_band_in_v": raw["noise_band_in_v"],
        "noise_nyquist_out_v": raw["noise_nyquist_out_v"],
        "noise_wide_out_v": raw["noise_wide_out_v"],
        "noise_cal_wide_out_v": raw["noise_cal_wide_out_v"],
    })


def temperature_deck(header, netlist, vdd, temp):
    """The bias mirror alone, swept 1 K either side of the corner."""
    return "\n".join([
        "* model: V1 against temperature",
        f".include {header}", f".param vdd={vdd}", f".include {netlist}",
        "vdd  VDD 0 {vdd}", "iref VDD IREF 5u",
        "xbias VDD 0 IREF V1 V0 VBN VBD VCD VBO VBB bias_mirror",
        ".control", "set num_threads=1",
        f"dc temp {temp - 1:g} {temp + 1:g} 1",
        "let dv1_dt = (v(V1)[2] - v(V1)[0]) / 2",
        'echo "dv1_dt = $&dv1_dt"',
        ".endc", ".end", ""])


def gain_deck(header, netlist, vdd, temp):
    """benches/gain.sp, the transistor stop-mode gain, with the corner's header and cells."""
    from .scanrun import corner_deck
    return corner_deck(ROOT / "benches" / "gain.sp", header, netlist, vdd, temp)


def band_rms(frequency, density, low, high):
    """rms of a noise density over [low, high], each step between points taken as a power law, as
    ngspice integrates its own totals."""
    total = 0.0
    points = list(zip(frequency, density))
    if len(points) < 2 or any(f <= 0 or d < 0 or not math.isfinite(d) for f, d in points):
        raise ModelError("a noise spectrum needs two or more points of positive frequency and finite density")
    if any(f2 <= f1 for (f1, _), (f2, _) in zip(points, points[1:])):
        raise ModelError("a noise spectrum's frequencies must rise")
    if low < points[0][0] * (1 - 1e-9) or high > points[-1][0] * (1 + 1e-9) or high <= low:
        raise ModelError(f"the band {low:g} to {high:g} Hz lies outside the spectrum")
    for (f1, d1), (f2, d2) in zip(points, points[1:]):
        a, b = max(f1, low), min(f2, high)
        if b <= a or d1 == 0 or d2 == 0:
            continue
        power1, power2 = d1 * d1, d2 * d2
        slope = math.log(power2 / power1) / math.log(f2 / f1)
        level = power1 / f1 ** slope
        if abs(slope + 1) < 1e-9:
            total += level * math.log(b / a)
        else:
            total += level * (b ** (slope + 1) - a ** (slope + 1)) / (slope + 1)
    return math.sqrt(total)


def read_spectrum(path, count):
    """Frequency and the count densities of a wrdata noise file."""
    from .measure import MeasureError, load_columns
    try:
        frequency, columns = load_columns(path, count)
    except MeasureError as error:
        raise ModelError(str(error)) from error
    return list(frequency), [list(column) for column in columns]


def measure_blocks(header, netlist, folder, vdd, temp):
    """Run the block simulations. Returns (Parameters, other figures)."""
    for path in (header, netlist):
        if not Path(path).is_file():
            raise ModelError(f"missing file {path}")
    folder = Path(folder)
    values = ngspice.figures(ngspice.run(blocks_deck(header, netlist, vdd, temp), folder, "model_blocks"))
    ngspice.require(values, "noise_done")
    values.update(ngspice.figures(ngspice.run(temperature_deck(header, netlist, vdd, temp), folder, "model_v1")))

    # noise totals from the spectra
    frequency, (out_row, in_row) = read_spectrum(folder / "noise_row.txt", 2)
    cal_frequency, (out_cal,) = read_spectrum(folder / "noise_cal.txt", 1)
    values["noise_band_in_v"] = band_rms(frequency, in_row, *BAND_HZ)
    values["noise_nyquist_out_v"] = band_rms(frequency, out_row, BAND_HZ[0], ROW_NYQUIST_HZ)
    values["noise_wide_out_v"] = band_rms(frequency, out_row, BAND_HZ[0], WIDE_HZ)
    values["noise_cal_wide_out_v"] = band_rms(cal_frequency, out_cal, BAND_HZ[0], WIDE_HZ)
    return block_parameters(values, temp), values


def transistor_gain(header, netlist, folder, vdd, temp):
    """gain.sp's figure: the lower of its two gate states, dB."""
    log = ngspice.run(gain_deck(header, netlist, vdd, temp), Path(folder), "transistor_gain")
    values = ngspice.figures(log)
    gain, history, settled = ngspice.require(values, "gain_db", "history_db", "settled_db")
    return gain, history, settled


# ---- report ----------------------------------------------------------------------------------

def report(p):
    """Model figures as (name, value, unit, comment) rows."""
    rows = [("gain_model_db", gain_db(p), "dB", "model, stop mode at 1 kHz")]
    divider = abs(coupling(SIGNAL_HZ, p.cin_f, p.gate_g_s, p.gate_c_f))
    g_out = output_conductance(p)
    rows += [
        ("coupling", divider, "", "gate per electrode source at 1 kHz"),
        ("gm1_ms", p.gm_s * 1e3, "mS", "row 8 into a held COL"),
        ("r_out_kohm", 1e-3 / g_out, "kOhm", "all blocks at COL"),
        ("r_col_kohm", 1e-3 / p.g_rcol_s, "kOhm", "R_col"),
        ("r_legs_kohm", 1e-3 / p.g_legs_s, "kOhm", "fixed and servo legs"),
        ("r_cascode_mohm", 1e-6 / p.g_cascode_s, "MOhm", "M2 over M1"),
        ("r_dac_mohm", 1e-6 / p.g_dac_s, "MOhm", "trim DAC"),
        ("cin_pf", p.cin_f * 1e12, "pF", "coupling capacitor"),
        ("cgate_pf", p.gate_c_f * 1e12, "pF", "gate to AC ground, stop mode"),
        ("c_col_ff", p.c_col_f * 1e15, "fF", "every block at COL"),
        ("buffer_gain_db", 20 * math.log10(p.buffer_gain), "dB", "follower into 2 pF"),
        ("tau_col_ns", tau_column(p) * 1e9, "ns", "R_out times C_col"),
        ("tau_buffer_ns", p.buffer_tau_s * 1e9, "ns", "follower into 2 pF"),
        ("residual_read_pct", 100 * residual(READ_S, tau_column(p), p.buffer_tau_s), "%",
         "estimate: two poles, 340 ns after a select"),
        ("trim_step_mv", trim_step(p) * 1e3, "mV", "DAC LSB at COL"),
        ("offset_sigma_mv", offset_sigma_col(p) * 1e3, "mV", "estimate: M1 threshold mismatch at COL"),
        ("trim_reach_sigma", trim_reach_sigma(p), "", "estimate: half the DAC range in offset sigmas"),
        ("servo_correction", servo_correction(p), "", "estimate: share removed per frame"),
        ("row16_servo_share_pct", 100 * window_share(tau_column(p)), "%",
         "estimate: row 16's COL change taken into every row, its residual averaged over the window"),
        ("hold_to_col", hold_to_col(p), "", "COL per volt at HOLD"),
        ("r0_row_tohm", p.r0_row_ohm * 1e-12, "TOhm", "pseudo-resistor of row 8"),
        ("r0_cal_tohm", p.r0_cal_ohm * 1e-12, "TOhm", "pseudo-resistor of the calibration row"),
    ]
    noise = continuous_noise(p)
    rows += [(f"noise_{name}_uvrms", value * 1e6, "uVrms",
              "estimate: continuous scan, 10 Hz to 10 kHz, input" if name == "total" else
              f"estimate: continuous-mode part, {name.replace('_', ' ')}") for name, value in noise.items()]
    common, row = drift_col(p)
    rows += [
        ("drift_gate_uv", gate_lag(p, p.r0_row_ohm) * 1e6, "uV", "estimate: gate behind V1 at 1 K a minute"),
        ("drift_common_mv", common * 1e3, "mV", "estimate: COL, common to every row, the servo removes it"),
        ("drift_row_mv", row * 1e3, "mV", "estimate: row 8 against the calibration row at COL"),
        ("drift_r0_10pct_mv", common * 0.1e3, "mV", "estimate: at COL for R0 10% off the calibration row's"),
        ("supply_in_uv_per_mv", supply_sensitivity(p) * 1e3, "uV/mV", "estimate: input-referred VDD change"),
    ]
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ibara_column.model")
    ngspice.add_run_arguments(parser, "build/model")
    args = ngspice.parse_run_arguments(parser, argv)
    vdd, temp = ngspice.conditions()
    folder = Path(args.folder)
    try:
        parameters, values = measure_blocks(args.header, args.netlist, folder, vdd, temp)
        parameters.save(folder / "model_parameters.json")
        rows = report(parameters)
        transistors, history, settled = transistor_gain(args.header, args.netlist, folder, vdd, temp)
    except (ModelError, SimulationError) as error:
        print(f"model failed: {error}", file=sys.stderr)
        return 1
    model = gain_db(parameters)

    # parameters, then the model's figures with what each one is
    for name, value in asdict(parameters).items():
        print(f"parameter {name}: {value:.6g}")
    for name, value, unit, comment in rows:
        print(f"-- {name} ({unit or 'ratio'}): {comment}")
        print(f"{name} = {value:.5g}")
    print("-- transistors: stop-mode .ac of the same circuit, and gain.sp's two gate states (dB)")
    print(f"ac_gain_db = {values['ac_gain_db']:.4f}")
    print(f"history_db = {history:.4f}")
    print(f"settled_db = {settled:.4f}")
    print(f"gain_transistor_db = {transistors:.4f}")
    print(f"gain_err_db = {abs(model - transistors):.4f}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"-- ngspice CPU time of this corner (s)\nspice_cpu_s = {used.ru_utime + used.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
