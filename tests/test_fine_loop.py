import math

import pytest

from kuriq import fine_loop

PORTS = ("VDDA VSS VSIG VGR CLK1 CLK2 RAMP CMPIN NB NBC PB PBC PD TRACK PRESET COARSE FINE JOIN CINT XHOLD "
         "MUXI MUXQ")

EXTRACTED = f"""* core, extracted by Magic
.subckt core {PORTS}
X0 xmemq_out xmemq_out xmemq_so VSS sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.5
X1 xmemi_da xi xmemi_sa VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X2 xmemq_sa xq xmemq_da VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X3 xmemi_db RAMP xmemi_sb VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
Cw0 xi xmemi_da 1.6e-15
.ends
"""

SCHEMATIC = f"""* mixers, low-pass filters, current memories and integrators of both channels
.subckt core {PORTS}
xmemi VDDA VSS vddq xi xi RAMP gm1 g2i g3i NB NBC PB PRESET COARSE FINE memory
xmemq VDDA VSS vddq xq xq RAMP gm1 g2q g3q NB NBC PB PRESET
+ COARSE FINE memory
xinti VDDA VSS vddq xi RAMP CMPIN JOIN CINT XHOLD MUXI integrator
.ends core
"""


def lines_of(text):
    return [line for line in text.splitlines() if line.strip()]


def test_extracted_core_has_each_amplifier_gate_cut():
    cut = lines_of(fine_loop.cut(EXTRACTED))
    assert cut[0] == f".subckt core_cut {PORTS} xi xq sense_i sense_q gm1 g2i g2q"
    assert "X1 xmemi_da sense_i xmemi_sa VSS" in cut[2]
    # drain and source found in either order
    assert "X2 xmemq_sa sense_q xmemq_da VSS" in cut[3]
    # the other input and the wiring stay on their nets
    assert "X3 xmemi_db RAMP xmemi_sb VSS" in cut[4]
    assert cut[5] == "Cw0 xi xmemi_da 1.6e-15"
    assert cut[-1] == ".ends core_cut"


def test_schematic_core_has_each_sense_port_cut():
    cut = lines_of(fine_loop.cut(SCHEMATIC))
    assert cut[1].split()[4:6] == ["xi", "sense_i"]
    assert cut[2].split()[4:6] == ["xq", "sense_q"]
    assert cut[3].split()[4] == "xi"


def test_a_missing_amplifier_fails():
    text = EXTRACTED.replace("X2 xmemq_sa xq xmemq_da", "X2 xmemq_sa xq xmemq_dn")
    with pytest.raises(fine_loop.BenchError, match="channel q"):
        fine_loop.cut(text)


def test_an_amplifier_gate_off_x_fails():
    with pytest.raises(fine_loop.BenchError, match="gate on"):
        fine_loop.cut(EXTRACTED.replace("X1 xmemi_da xi xmemi_sa", "X1 xmemi_da RAMP xmemi_sa"))


def test_a_netlist_without_the_core_fails():
    with pytest.raises(fine_loop.BenchError, match="no subcircuit core"):
        fine_loop.cut(EXTRACTED.replace(".subckt core ", ".subckt mixer "))


LOG = """x_i_offset_mv = -2.886
x_q_offset_mv = -2.9
i_phase_margin_deg = 5.5520000000e+01
q_phase_margin_deg = 5.6390000000e+01
i_crossover_mhz = 1.1
q_crossover_mhz = 1.079
i_gain_1khz_db        =  3.376e+01
q_gain_1khz_db        =  3.26e+01
"""


def test_known_log_gives_its_figures():
    values = fine_loop.figures(LOG)
    assert values["i_phase_margin_deg"] == 55.52
    assert values["q_phase_margin_deg"] == 56.39
    assert values["q_crossover_mhz"] == 1.079


@pytest.mark.parametrize("log, message", [
    (LOG.replace("q_phase_margin_deg = 5.6390000000e+01\n", ""), "0 values of q_phase_margin_deg"),
    (LOG + "i_phase_margin_deg = 40\n", "2 values of i_phase_margin_deg"),
    (LOG.replace("1.079", "nan?"), "not a number"),
    (LOG.replace("x_q_offset_mv = -2.9", "x_q_offset_mv = 866.4"), "XQ 866.4 mV from RAMP"),
])
def test_a_missing_garbled_or_unsettled_log_fails(log, message):
    with pytest.raises(fine_loop.BenchError, match=message):
        fine_loop.figures(log)


# A stand-in for the channel with a loop of known gain on each memory: from SENSE to X, a
# gain of -1000 with poles at 1 kHz and 1 MHz, referred to RAMP so that X sits at RAMP.
STAND_IN = f"""* stand-in blocks
.subckt bias VDDA VSS IBIAS PD HOLDV CLK1 VSIG VGB VGR NB NBC PB PBC
rbias IBIAS VSS 1k
rsig VSIG VSS 1k
rgb VGB VSS 1k
rgr VGR VSS 1k
rnb NB VSS 1k
rnbc NBC VSS 1k
rpb PB VSS 1k
rpbc PBC VSS 1k
.ends bias
.subckt tia VDDA VSS PDIN VSIG VGB NB NBC PB PBC PD
rtia PDIN VSS 1k
.ends tia
.subckt comparator VDDA VSS CMPIN RAMP CMPOUT NB NBC PB PBC PD PRE
rcmp CMPOUT VSS 1k
rcmpin CMPIN VSS 1k
.ends comparator
.subckt memory VDDA VSS VDDQ X SENSE RAMP GM1 G2 G3 NB NBC PB PRESET COARSE FINE
gfirst VSS a SENSE RAMP 1m
rfirst a VSS 1meg
cfirst a VSS {1 / (2 * math.pi * 1e3 * 1e6):.6e}
gsecond VSS X a VSS -1e-6
rsecond X VSS 1meg
csecond X VSS {1 / (2 * math.pi * 1e6 * 1e6):.6e}
csense SENSE VSS 1e-20
rgm1 GM1 VSS 1meg
rg2 G2 VSS 1meg
.ends memory
.subckt core {PORTS}
xmemi VDDA VSS VDDA xi xi RAMP gm1 g2i g3i NB NBC PB PRESET COARSE FINE memory
xmemq VDDA VSS VDDA xq xq RAMP gm1 g2q g3q NB NBC PB PRESET COARSE FINE memory
.ends core
"""

HEADER = """* stand-in corner
.param vdd=1.8 bias_current=1e-6 background=0 pd_capacitance=0.5e-12 clk_resistance=50 ramp_resistance=1000
"""


def known_margin():
    """Phase margin of 1000 / ((1 + s/p1)(1 + s/p2)) with p1 = 1 kHz and p2 = 1 MHz."""
    low, high = 1e3, 1e8
    for _ in range(200):
        middle = math.sqrt(low * high)
        gain = 1000 / math.hypot(1, middle / 1e3) / math.hypot(1, middle / 1e6)
        low, high = (middle, high) if gain > 1 else (low, middle)
    return 180 - math.degrees(math.atan(low / 1e3) + math.atan(low / 1e6)), low / 1e6


def test_known_loop_gives_its_margin(tmp_path, monkeypatch, capsys):
    (tmp_path / "netlist.spice").write_text(STAND_IN)
    (tmp_path / "header.spice").write_text(HEADER)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "netlist.spice"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    assert fine_loop.main() == 0
    printed = [line.split(" = ") for line in capsys.readouterr().out.splitlines()]
    margin, crossover = known_margin()
    assert [float(value) for name, value in printed if name == "phase_margin_deg"] == pytest.approx([margin] * 2, abs=0.2)
    values = dict((name, float(value)) for name, value in printed)
    for channel in "iq":
        assert values[f"{channel}_crossover_mhz"] == pytest.approx(crossover, rel=0.01)
        # X sits at RAMP less a thousandth of it
        assert values[f"x_{channel}_offset_mv"] == pytest.approx(-0.8, abs=0.01)
