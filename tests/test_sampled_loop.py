# ============================================================================
# test_sampled_loop.py   Sampled-loop bandwidth and peaking
# ============================================================================

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import sampled_loop  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"


# ---- Known answers ----------------------------------------------------------

def test_one_cycle_known_case():
    bandwidth, peaking = sampled_loop.bandwidth_peaking(0.30, 0.020, "one")
    assert bandwidth == pytest.approx(1.78, abs=0.01)
    assert peaking == pytest.approx(1.22, abs=0.03)


def test_first_gains_one_cycle():
    bandwidth, peaking = sampled_loop.bandwidth_peaking(0.352, 0.031, "one")
    assert bandwidth == pytest.approx(2.24, abs=0.01)
    assert peaking == pytest.approx(1.36, abs=0.03)


def test_split_latency_widens_and_peaks():
    one = sampled_loop.bandwidth_peaking(0.30, 0.020, "one")
    split = sampled_loop.bandwidth_peaking(0.30, 0.020, "split")
    assert split[0] == pytest.approx(2.00, abs=0.01)
    assert split[1] == pytest.approx(1.56, abs=0.03)
    assert split[0] > one[0] and split[1] > one[1]


def test_split_share_moves_bandwidth():
    early = sampled_loop.bandwidth_peaking(0.28, 0.012, "split", split=0.6)
    late = sampled_loop.bandwidth_peaking(0.28, 0.012, "split", split=0.4)
    assert early[0] < late[0]
    assert sampled_loop.bandwidth_peaking(0.28, 0.012, "split", split=1.0)[0] < early[0]


def _stepped_response(kp, ki2n, latency, split, freq, cycles=4000):
    """|T| from a cycle-by-cycle run of the loop's recurrence, in dB."""
    output = np.zeros(cycles + 1)
    reference = np.zeros(cycles + 1)
    reference[0] = 1.0
    period = np.zeros(cycles + 1)
    kick = np.zeros(cycles + 1)
    error = np.zeros(cycles + 1)
    for k in range(cycles):
        error[k] = output[k] - reference[k]
        kick[k] = -kp * error[k]
        if latency == "one":
            period[k] = period[k - 1] - ki2n * error[k]
            output[k + 1] = output[k] + period[k] + kick[k]
        else:
            period[k] = period[k - 1] - ki2n * error[k - 1]
            output[k + 1] = (output[k] + split * (period[k] + kick[k])
                             + (1 - split) * (period[k - 1] + kick[k - 1]))
    phase = np.exp(-2j * np.pi * np.outer(freq, np.arange(cycles + 1)) / sampled_loop.F_REF)
    return 20 * np.log10(np.abs(phase @ output))


@pytest.mark.parametrize("latency, split", [("one", 0.5), ("split", 0.5), ("split", 0.38)])
def test_transfer_matches_a_run_of_the_loop(latency, split):
    freq, level = sampled_loop.closed_loop(0.27, 0.012, latency, split, points=500)
    pick = freq[[20, 60, 70, 150, 400]]
    run = _stepped_response(0.27, 0.012, latency, split, pick)
    assert run == pytest.approx(level[[20, 60, 70, 150, 400]], abs=0.02)


def test_fields_to_gains():
    kp, ki2n = sampled_loop.gains_of_fields(45, 127, 8)
    assert kp == pytest.approx(0.3516, abs=1e-4)
    assert ki2n == pytest.approx(0.0310, abs=1e-4)
    kp4, ki4 = sampled_loop.gains_of_fields(45, 127, 4)
    assert kp4 == pytest.approx(kp / 2) and ki4 == pytest.approx(ki2n / 2)


def test_dco_split_known_shares():
    assert sampled_loop.dco_split(4, 4) == pytest.approx(0.125)
    assert sampled_loop.dco_split(5, 4) == pytest.approx(0.2)
    assert sampled_loop.dco_split(8, 4) == pytest.approx(0.3125)
    assert sampled_loop.dco_split(8, 2) == pytest.approx(0.4375)
    assert sampled_loop.dco_split(4, 5) == 0.0


def test_dco_latency_explains_the_first_table_at_n4():
    # KP 69 and KI 98 at N = 4: the one-edge wait gives 1.78 MHz, the DCO's
    # four half periods 2.03 MHz
    kp, ki2n = sampled_loop.gains_of_fields(69, 98, 4)
    short = sampled_loop.bandwidth_peaking(kp, ki2n, "split", sampled_loop.dco_split(4, 2))
    measured = sampled_loop.bandwidth_peaking(kp, ki2n, "split", sampled_loop.dco_split(4, 4))
    assert short[0] == pytest.approx(1.783, abs=0.005)
    assert measured[0] == pytest.approx(2.034, abs=0.005)
    assert measured[1] == pytest.approx(1.25, abs=0.02)


@pytest.mark.parametrize("n, latency", [(8, 1), (4, 6), (3, 4), (9, 4)])
def test_dco_split_out_of_range_fails(n, latency):
    with pytest.raises(ValueError):
        sampled_loop.dco_split(n, latency)


# ---- Request timing ---------------------------------------------------------

def test_request_shares_known_cases():
    # tt figures: the first edge after REQ takes HF, and HI waits for the
    # second at N = 4 and for the second or third by arming position at N = 7
    assert sampled_loop.request_shares(4, 70.0, 3648.0, 424.0) == pytest.approx((3 / 8, 2 / 8))
    hf, hi = sampled_loop.request_shares(7, 70.0, 3648.0, 424.0)
    assert hf == pytest.approx(6 / 14)
    assert hi == pytest.approx((10 / 16 * 5 + 6 / 16 * 4) / 14)


def test_request_shares_split_by_arming_position():
    # at 80 ps a stage the first edge arms after REQ for leads 14 to 25 only
    hf, hi = sampled_loop.request_shares(8, 80.0, 1905.0, 424.0)
    assert hf == pytest.approx((12 / 16 * 7 + 4 / 16 * 6) / 16)
    assert hi == pytest.approx(6 / 16)


def test_request_shares_order():
    early = sampled_loop.request_shares(6, 70.0, 1905.0, 424.0)
    late = sampled_loop.request_shares(6, 70.0, 3648.0, 424.0)
    assert early[1] > late[1] and early[0] == late[0]
    assert late[0] > late[1]


def test_corner_request_from_parameters():
    shares = sampled_loop.corner_shares([CASES / "request_tt.json"])
    assert shares[4] == pytest.approx([3 / 8, 2 / 8])
    stage, setup, lag = sampled_loop.corner_request(
        dict(td_band0_ps=40.0, td_band1_ps=70.0, td_band2_ps=90.0, td_band3_ps=110.0,
             static_offset_ps=15.0, dco_req_setup_ps=3000.0))
    assert (stage, setup, lag) == pytest.approx((70.0, 3000.0, 425.0))


@pytest.mark.parametrize("n, stage, setup, lag", [(3, 70.0, 3648.0, 424.0), (4, 0.0, 3648.0, 424.0),
                                                  (4, 70.0, 0.0, 424.0), (8, 70.0, 3648.0, 2600.0)])
def test_request_shares_bad_inputs_fail(n, stage, setup, lag):
    with pytest.raises(ValueError):
        sampled_loop.request_shares(n, stage, setup, lag)


@pytest.mark.parametrize("name", ["model_params_tt.json", "model_params_garbled.json",
                                  "model_params_text.json"])
def test_corner_shares_bad_files_fail(name):
    with pytest.raises(ValueError):
        sampled_loop.corner_shares([CASES / name])


def test_corner_shares_missing_file_fails():
    with pytest.raises(FileNotFoundError):
        sampled_loop.corner_shares([CASES / "request_nokit.json"])


# ---- The controller's table -------------------------------------------------

CORNERS = [CASES / f"request_{corner}.json" for corner in ("tt", "ss_hot", "ff_cold")]


def test_package_table_meets_the_row():
    table = sampled_loop.read_table(ROOT / "rtl" / "orgat_pkg.sv")
    assert sorted(table) == [4, 5, 6, 7, 8]
    rows = sampled_loop.table_figures(table, sampled_loop.corner_shares(CORNERS))
    for n, (_, _, figures) in rows.items():
        assert len(figures) == 6, n
        for share, bandwidth, peaking in figures:
            assert 1.60 <= bandwidth <= 1.96, (n, share)
            assert peaking <= 1.5, (n, share)


def test_table_needs_a_share_for_every_n():
    table = sampled_loop.read_table(ROOT / "rtl" / "orgat_pkg.sv")
    shares = sampled_loop.latency_shares(4)
    del shares[6]
    with pytest.raises(ValueError, match="N = 6"):
        sampled_loop.table_figures(table, shares)


def test_command_line(capsys):
    assert sampled_loop.main(["--kp", "0.30", "--ki2n", "0.020", "--latency", "one"]) == 0
    out = capsys.readouterr().out
    assert "bandwidth_mhz = 1.78" in out
    assert "peaking_db = 1.2" in out


def test_command_line_takes_the_share_from_n(capsys):
    assert sampled_loop.main(["--kp", "0.2695", "--ki2n", "0.01196", "--n", "4"]) == 0
    assert "bandwidth_mhz = 2.03" in capsys.readouterr().out
    assert sampled_loop.main(["--kp", "0.2695", "--ki2n", "0.01196", "--n", "4",
                              "--dco-latency", "2"]) == 0
    assert "bandwidth_mhz = 1.78" in capsys.readouterr().out


def test_command_line_prints_the_table(capsys):
    assert sampled_loop.main(["--package", str(ROOT / "rtl" / "orgat_pkg.sv")]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "latency 4" in lines[0]
    assert [line.split()[0] for line in lines[2:]] == ["4", "5", "6", "7", "8"]
    assert sampled_loop.main(["--package", str(ROOT / "rtl" / "orgat_pkg.sv"),
                              "--params"] + [str(path) for path in CORNERS]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "request_ss_hot.json" in lines[0]
    assert [line.split()[0] for line in lines[2:]] == [str(n) for n in range(4, 9) for _ in range(6)]
    assert [float(line.split()[5]) for line in lines[2:4]] == [0.375, 0.25]


# ---- Bad inputs ---------------------------------------------------------------

def test_unstable_gains_fail():
    with pytest.raises(ValueError, match="unstable"):
        sampled_loop.bandwidth_peaking(1.9, 0.5, "split")


@pytest.mark.parametrize("kp, ki2n", [(0.0, 0.012), (0.28, -0.01)])
def test_non_positive_gains_fail(kp, ki2n):
    with pytest.raises(ValueError):
        sampled_loop.bandwidth_peaking(kp, ki2n, "one")


def test_unknown_latency_fails():
    with pytest.raises(ValueError, match="latency"):
        sampled_loop.bandwidth_peaking(0.28, 0.012, "two")


@pytest.mark.parametrize("n", [3, 9])
def test_n_out_of_range_fails(n):
    with pytest.raises(ValueError):
        sampled_loop.gains_of_fields(36, 49, n)


def test_garbled_table_fails():
    with pytest.raises(ValueError, match="kp_table"):
        sampled_loop.read_table(CASES / "gain_table_garbled.sv")


def test_missing_package_fails():
    with pytest.raises(FileNotFoundError):
        sampled_loop.read_table(CASES / "no_such_package.sv")


def test_command_line_needs_gains():
    with pytest.raises(SystemExit):
        sampled_loop.main([])


def test_command_line_split_needs_a_share():
    with pytest.raises(SystemExit):
        sampled_loop.main(["--kp", "0.25", "--ki2n", "0.012"])


def test_latency_read_from_package(tmp_path):
    package = tmp_path / "pkg.sv"
    package.write_text("package p;\n  localparam int DCO_LATENCY      = 3;\nendpackage\n")
    assert sampled_loop.read_latency(package) == 3
    assert sampled_loop.DCO_LATENCY == sampled_loop.read_latency(sampled_loop.PACKAGE)


def test_latency_missing_from_package_fails(tmp_path):
    package = tmp_path / "pkg.sv"
    package.write_text("package p;\n  localparam int DCO_WAIT = 3;\nendpackage\n")
    with pytest.raises(ValueError):
        sampled_loop.read_latency(package)


def test_request_timing_read_from_its_sources(tmp_path):
    source = tmp_path / "model.sv"
    source.write_text("module m;\n  localparam real T_IN          = 180.5;   // REF_CLK to CKI\n"
                      "  localparam int C_MIN = 544;\nendmodule\n")
    assert sampled_loop.read_localparam(source, "T_IN", "real") == 180.5
    assert sampled_loop.read_localparam(source, "C_MIN") == 544
    assert sampled_loop.C_WINDOW == (544, 900)
    assert sampled_loop.MODEL_REQ_PATH_PS == pytest.approx(440.0)
    # a real where an int is asked for, and a missing name, both fail
    with pytest.raises(ValueError):
        sampled_loop.read_localparam(source, "T_IN")
    with pytest.raises(ValueError):
        sampled_loop.read_localparam(source, "T_DIRECT", "real")
