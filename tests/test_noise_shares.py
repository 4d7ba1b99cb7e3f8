import math

import pytest

from fustic_lane import noise_shares
from fustic_lane.tester import TesterError

LISTING = """\
	* noise bench
  12 : rsrc_p gen_p rf_inp 50 temp=-10.15
  13 : rsrc_n rf_inn gen_n 50 temp=-10.15
  14 : n.xdut.xcore.x3.nsg13_lv_nmos rf_inp xdut.xcore.step_gate_p xdut.pad_p 0 xdut.xcore.x3:sg13g2_lv_nmos_psp_rf w=1e-05
  15 : r.xdut.xcoils.rlg_p xdut.xcoils.lg_p xdut.gin_p 2.14e+01
  16 : r.xdut.xcoils.rld_p xdut.xcoils.ld_p rf_outp 5.24e+00
  17 : n.xdut.xcore.x4.nsg13_lv_nmos rf_outp xdut.xcore.gate_p xdut.src_p 0 xdut.xcore.x4:sg13g2_lv_nmos_psp_rf w=2.5e-06
  18 : n.xdut.xcore.x27.nr1 xdut.vbias 0 xdut.xcore.xpair_gate_n xdut.xcore.x27.dt xdut.xcore.x27:res_rppd l=3.5e-05
  19 : n.xdut.xcore.x142.nr1 xdut.xcore.xdetector_cm 0 rf_outp xdut.xcore.x142.dt xdut.xcore.x142:res_rppd l=9.5e-05
  20 : .model xdut.xcore.x4:sg13g2_lv_nmos_psp_rf pspnqs103va type=+1
  21 : c.xdut.xcore.c1 rf_outp 0 1e-15
"""

# output noise in V rms, chosen so that the groups hold 40, 4, 16, 20, 10 and 10 units
POWERS = {"rsrc_p": 20.0, "rsrc_n": 20.0, "n.xdut.xcore.x3.nsg13_lv_nmos": 4.0, "r.xdut.xcoils.rlg_p": 16.0,
          "n.xdut.xcore.x4.nsg13_lv_nmos": 20.0, "n.xdut.xcore.x27.nr1": 10.0,
          "r.xdut.xcoils.rld_p": 5.0, "n.xdut.xcore.x142.nr1": 5.0}


def summary_text(powers, total=None):
    total = sum(powers.values()) if total is None else total
    lines = [f"onoise_total = {math.sqrt(total):.10e}"]
    for name, power in powers.items():
        lines.append(f"onoise_total_{name} = {math.sqrt(power):.10e}")
        lines.append(f"onoise_total_{name}_thermal = {math.sqrt(power):.10e}")
    return "\n".join(lines) + "\n"


def write_run(folder, powers=POWERS, total=None, listing=LISTING):
    (folder / "noise_summary.txt").write_text(summary_text(powers, total))
    (folder / "listing.txt").write_text(listing)


def test_known_shares(tmp_path):
    write_run(tmp_path)
    result = noise_shares.shares(noise_shares.read_summary(tmp_path / "noise_summary.txt"),
                                 noise_shares.read_listing(tmp_path / "listing.txt"))
    assert result == pytest.approx({"source": 0.4, "gain_step": 0.04, "gate_coils": 0.16, "pair": 0.2,
                                    "bias_resistors": 0.1, "rest": 0.1, "unassigned": 0.0}, abs=1e-9)


def test_total_under_the_device_sum_is_printed(tmp_path):
    write_run(tmp_path, total=97.0)
    result = noise_shares.shares(noise_shares.read_summary(tmp_path / "noise_summary.txt"),
                                 noise_shares.read_listing(tmp_path / "listing.txt"))
    assert result["unassigned"] == pytest.approx(-3 / 97)
    assert result["source"] == pytest.approx(40 / 97)


def test_main_prints_shares_and_cost(tmp_path, capsys):
    write_run(tmp_path)
    assert noise_shares.main(["--dir", str(tmp_path), "--temp", "27"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["share_source_pct"]) == pytest.approx(40)
    assert float(printed["share_bias_resistors_pct"]) == pytest.approx(10)
    assert float(printed["bias_resistors_nf_db"]) == pytest.approx(-10 * math.log10(0.9), rel=1e-3)


def test_device_missing_from_listing_fails(tmp_path):
    listing = "".join(line + "\n" for line in LISTING.splitlines() if "x27" not in line)
    write_run(tmp_path, listing=listing)
    with pytest.raises(TesterError, match="adds up"):
        noise_shares.shares(noise_shares.read_summary(tmp_path / "noise_summary.txt"),
                            noise_shares.read_listing(tmp_path / "listing.txt"))


def test_no_source_noise_fails(tmp_path):
    powers = {name: power for name, power in POWERS.items() if not name.startswith("rsrc")}
    write_run(tmp_path, powers=powers)
    assert noise_shares.main(["--dir", str(tmp_path), "--temp", "27"]) == 2


@pytest.mark.parametrize("text", ["", "onoise_total = nan\n", "onoise_total = 1e-5\nonoise_total_rsrc_p = abc\n"])
def test_garbled_summary_fails(tmp_path, text):
    (tmp_path / "noise_summary.txt").write_text(text)
    with pytest.raises(TesterError):
        noise_shares.read_summary(tmp_path / "noise_summary.txt")


def test_missing_files_fail(tmp_path, capsys):
    assert noise_shares.main(["--dir", str(tmp_path), "--temp", "27"]) == 2
    assert "missing" in capsys.readouterr().err
