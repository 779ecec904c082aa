import os
from pathlib import Path

from phase_adc import ngspice

SLOT = 62.5e-9
EDGE = 200e-12
BREAK_BEFORE_MAKE = 1e-9
STANDARD_CELLS = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# times in slots after the lead-in slot, edge 13 falls at 1
EDGE_4, EDGE_5, EDGE_7 = 8, 9, 11
COMPARE = 10.5
END_OF_AUTOZERO = EDGE_5 * SLOT - 1e-9
BEFORE_DECISION = COMPARE * SLOT - 1e-9
READOUT = EDGE_7 * SLOT + 15e-9
STOP = EDGE_7 * SLOT + 20e-9

VCM = 0.9
PROBE_MV = 10.0
SEARCH_STEPS = 10
AFTER_RANGE_MV = 12.0
GATE_RANGE_MV = 6.0
DELVTO_MV = 1.0
DELVTO_RANGE_MV = 4.0
# a higher threshold on the GSN input device reads as a positive offset at the inputs
SHIFTED_DEVICE = "@n.xcmp.xm2.nsg13_lv_pmos[delvto]"

FORCING_OHMS = "100"
OPEN_OHMS = "1e12"


def control_waveform(transitions):
    """PWL of a logic signal from its initial level and (time, level) changes, with 200 ps edges."""
    level = transitions[0]
    points = [f"0 {{{level}}}"]
    for time, new_level in transitions[1:]:
        points.append(f"{time:.4e} {{{level}}}")
        points.append(f"{time + EDGE:.4e} {{{new_level}}}")
        level = new_level
    return "pwl(" + " ".join(points) + ")"


def controls():
    high, low = "vdd", "0"
    signals = {
        "trk_b": [low, (EDGE_4 * SLOT, high)],
        "az": [high, (EDGE_5 * SLOT, low)],
        "az_b": [low, (EDGE_5 * SLOT, high)],
        "svcm_b": [low, ((EDGE_5 + 0.5) * SLOT, high), (EDGE_7 * SLOT + BREAK_BEFORE_MAKE, low)],
        "sq_b": [high, ((EDGE_5 + 0.5) * SLOT + BREAK_BEFORE_MAKE, low), (EDGE_7 * SLOT, high)],
        "si_b": [high],
        "clkc": [low, (COMPARE * SLOT, high), (EDGE_7 * SLOT, low)],
    }
    lines = []
    for name, transitions in signals.items():
        lines.append(f"v_{name} {name}_logic 0 {control_waveform(transitions)}")
        lines.append(f"x_{name} {name} {name}_logic vddd 0 sg13g2_buf_1")
    return "\n".join(lines)


def deck(differential_mv, forced_gate_mv=None, gate_common_v=0.45, shift_delvto=False, probes=("v(out)", "v(vddd)"),
         measures=""):
    """One pass through auto-zero and the Q-against-zero compare, Q held at VCM +- differential/2."""
    half = differential_mv / 2000
    resistor = OPEN_OHMS if forced_gate_mv is None else FORCING_OHMS
    gate_half = 0.0 if forced_gate_mv is None else forced_gate_mv / 2000
    shift = ""
    if shift_delvto:
        shift = (f"let shifted = {SHIFTED_DEVICE} + {DELVTO_MV}m\n"
                 f"alter {SHIFTED_DEVICE} = $&shifted\n")
    reference_switches = []
    for side in ("rp", "rn"):
        reference_switches.append(f"x_{side}_vcm {side} 0 vcm vddd sg13_lv_pmos w=1u l=0.13u ng=1 "
                                  "as=0.34p ad=0.34p ps=2.68u pd=2.68u")
        for index in range(6):
            reference_switches.append(f"x_{side}_off{index} {side} vddd vcm vddd sg13_lv_pmos w=1u l=0.13u ng=1 "
                                      "as=0.34p ad=0.34p ps=2.68u pd=2.68u")
    reference_switches = "\n".join(reference_switches)
    return f"""offset through auto-zero and compare
{ngspice.preamble()}.include "{STANDARD_CELLS}"

vdda_buffer vdda_buffer 0 {{vdd}}
vdda_comparator vdda_comparator 0 {{vdd}}
vddd vddd 0 {{vdd}}

i_bias 0 ibias 1u
r_bias ibias 0 10meg
c_bias ibias 0 1p

v_vcm vcm_source 0 {VCM}
r_vcm vcm_source vcm 5k
c_vcm vcm 0 200f
v_ip ip_source 0 {VCM}
r_ip ip_source ip 5k
c_ip ip 0 200f
v_in in_source 0 {VCM}
r_in in_source in 5k
c_in in 0 200f
v_qp qp_source 0 {VCM + half}
r_qp qp_source qp 5k
c_qp qp 0 200f
v_qn qn_source 0 {VCM - half}
r_qn qn_source qn 5k
c_qn qn 0 200f

* reference inputs held at vcm by the network's selector
{reference_switches}

{controls()}

xbuf vdda_buffer 0 ibias nbd vcm ip in qp qn rp rn trk_b svcm_b si_b sq_b az az_b gsp gsn grp grn buffer
xcmp vdda_comparator 0 gsp gsn grp grn clkc out out_b comparator
c_out out 0 5f
c_out_b out_b 0 5f
c_nbd nbd 0 100f

* the operating point would leave the output latch metastable
.ic v(out)=0 v(out_b)={{vdd}}

* gate forcing for the search at the comparator gates, open otherwise
r_force_sp gsp force_sp {resistor}
r_force_sn gsn force_sn {resistor}
r_force_rp grp force_rp {resistor}
r_force_rn grn force_rn {resistor}
v_force_sp force_sp 0 {gate_common_v + gate_half}
v_force_sn force_sn 0 {gate_common_v - gate_half}
v_force_rp force_rp 0 {gate_common_v}
v_force_rn force_rn 0 {gate_common_v}

.control
{shift}save {" ".join(probes)}
tran 5n {STOP:.4e}
meas tran out_level find v(out) at={READOUT:.4e}
meas tran supply find v(vddd) at={READOUT:.4e}
{measures}.endc
"""


def readout_deck(differential_mv):
    probes = ("v(out)", "v(vddd)", "v(gsp)", "v(gsn)", "v(grp)", "v(grn)", "v(xbuf.sp)", "v(xbuf.sn)", "v(rp)", "v(rn)",
              "v(xbuf.fsp)", "v(xbuf.fsn)", "v(xbuf.frp)", "v(xbuf.frn)", "v(xbuf.vaz)")
    lines = ["let gates = v(gsp) - v(gsn) - v(grp) + v(grn)",
             "let inputs = v(xbuf.sp) - v(xbuf.sn) - v(rp) + v(rn)",
             "let followers = v(xbuf.fsp) - v(xbuf.fsn) - v(xbuf.frp) + v(xbuf.frn)",
             "let gate_source = v(xbuf.sp) - v(xbuf.fsp) - v(xbuf.sn) + v(xbuf.fsn)"
             " - v(rp) + v(xbuf.frp) + v(rn) - v(xbuf.frn)"]
    for name in ("gates", "inputs", "followers"):
        lines.append(f"meas tran {name}_compare find {name} at={BEFORE_DECISION:.4e}")
        lines.append(f"meas tran {name}_autozero find {name} at={END_OF_AUTOZERO:.4e}")
    lines.append(f"meas tran gate_source_mismatch find gate_source at={END_OF_AUTOZERO:.4e}")
    lines.append(f"meas tran vaz find v(xbuf.vaz) at={END_OF_AUTOZERO:.4e}")
    return deck(differential_mv, probes=probes, measures="\n".join(lines) + "\n")


READOUT_NAMES = ("gates_compare", "gates_autozero", "inputs_compare", "inputs_autozero",
                 "followers_compare", "followers_autozero", "gate_source_mismatch", "vaz")


def decision(name, text):
    found = ngspice.measures(ngspice.run(text, name), ["out_level", "supply"])
    level, supply = found["out_level"], found["supply"]
    if 0.2 * supply < level < 0.8 * supply:
        raise ngspice.SimulationError(f"{name}: comparator output {level:.3f} V is not a logic level")
    return level > supply / 2


def search(name, decides, low, high):
    """Bisection for the input at which the decision turns to 1. Fails when the answer is not inside (low, high)."""
    first_low, first_high = low, high
    for step in range(SEARCH_STEPS):
        middle = (low + high) / 2
        if decides(f"{name}_{step}", middle):
            high = middle
        else:
            low = middle
    if low == first_low or high == first_high:
        raise ngspice.SimulationError(f"{name}: offset outside the search range {first_low} .. {first_high} mV")
    return (low + high) / 2


def main():
    plus = ngspice.measures(ngspice.run(readout_deck(PROBE_MV), "readout_plus"), READOUT_NAMES)
    minus = ngspice.measures(ngspice.run(readout_deck(-PROBE_MV), "readout_minus"), READOUT_NAMES)

    def swing(values, name):
        return values[f"{name}_compare"] - values[f"{name}_autozero"]

    input_step = swing(plus, "inputs") - swing(minus, "inputs")
    gain = (swing(plus, "gates") - swing(minus, "gates")) / input_step
    follower_gain = (swing(plus, "followers") - swing(minus, "followers")) / input_step
    vaz = plus["vaz"]

    # the searches step the Q pins, and the hold caps share charge with the follower inputs
    hold_transfer = input_step / (2 * PROBE_MV / 1000)

    gate_offset_mv = search("gate", lambda name, mv: decision(name, deck(0.0, forced_gate_mv=mv, gate_common_v=vaz)),
                            -GATE_RANGE_MV, GATE_RANGE_MV)
    follower_offset_mv = 1000 * plus["gate_source_mismatch"] / follower_gain
    before_mv = gate_offset_mv / gain + follower_offset_mv

    after_pins_mv = search("after", lambda name, mv: decision(name, deck(mv)), -AFTER_RANGE_MV, AFTER_RANGE_MV)
    shifted_pins_mv = search("delvto", lambda name, mv: decision(name, deck(mv, shift_delvto=True)),
                             after_pins_mv - DELVTO_RANGE_MV, after_pins_mv + DELVTO_RANGE_MV)
    after_mv = after_pins_mv * hold_transfer
    delvto_referred_mv = (shifted_pins_mv - after_pins_mv) * hold_transfer

    figures = {
        "gain_g": gain,
        "follower_gain": follower_gain,
        "hold_transfer": hold_transfer,
        "gate_offset_mv": gate_offset_mv,
        "follower_offset_mv": follower_offset_mv,
        "before_mv": before_mv,
        "after_mv": after_mv,
        "delvto_referred_mv": delvto_referred_mv,
        "delvto_times_g": delvto_referred_mv * gain / DELVTO_MV,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
