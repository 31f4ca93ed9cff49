import math

import pytest

from abelo import mc

HEADER = "row,where,value,unit,netlist\n"


def write_values(folder, sigma, count, text=None):
    path = folder / "spec" / "values.csv"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text if text is not None else HEADER + f'step_sigma,"tt, sigma of {count} samples",{sigma!r},deg,layout\n')


def write_sample(folder, number, step, code_err, code=7, seed=None):
    path = folder / "spec" / "ring_mc" / f"tt_sample_{number}"
    path.mkdir(parents=True, exist_ok=True)
    path.joinpath("post.log").write_text(f"step_deg = {step:.4f}\ncode_err_deg = {code_err:.4f}\nfreq_mhz = 490.0000\ncode = {code}\n")
    path.joinpath("run.sp").write_text(f"* run at tt, 1.8 V, 27 C\n.option seed={seed or number} \n.end\n")


def write_run(folder, steps, code_errs, seeds=None):
    for number, (step, code_err) in enumerate(zip(steps, code_errs), 1):
        write_sample(folder, number, step, code_err, seed=seeds[number - 1] if seeds else None)
    write_values(folder, mc.statistics(steps, 22.5)["sigma"], len(steps))


# STATISTICS

def test_sigma_against_a_hand_calculation():
    # mean 22.6667; squares 0.4444 + 0.0278 + 0.6944 = 1.1667 over n - 1 = 2
    found = mc.statistics([22.0, 22.5, 23.5], 22.5)
    assert found["mean"] == pytest.approx(68.0 / 3)
    assert found["sigma"] == pytest.approx(math.sqrt(7.0 / 12.0))
    assert found["sigma"] == pytest.approx(0.763763, abs=1e-6)


@pytest.mark.parametrize("values", [[22.1, 23.0], [23.0, 22.1]])
def test_worst_step_is_farthest_from_nominal_in_either_order(values):
    assert mc.statistics(values, 22.5)["worst"] == 23.0


@pytest.mark.parametrize("values", [[21.9, 22.9], [22.9, 21.9]])
def test_worst_step_below_nominal_in_either_order(values):
    assert mc.statistics(values, 22.5)["worst"] == 21.9


@pytest.mark.parametrize("values", [[0.31, 0.72, 0.5], [0.72, 0.5, 0.31]])
def test_worst_code_error_is_the_largest_in_either_order(values):
    assert mc.statistics(values, 0.0)["worst"] == 0.72


def test_one_sample_gives_no_sigma():
    with pytest.raises(mc.MonteCarloError, match="no sigma"):
        mc.statistics([22.5], 22.5)


# WHOLE RUN

def test_report_of_a_run(tmp_path, capsys):
    steps = [22.0 + 0.025 * k for k in range(45)]
    write_run(tmp_path, steps, [0.3 + 0.01 * k for k in range(45)])
    assert mc.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    first = mc.statistics(steps[:40], 22.5)
    assert "step_deg             45 " in out
    assert f"step_deg           1-40 {first['mean']:10.4f} {first['sigma']:8.4f} {first['worst']:10.4f}" in out
    assert "code_err_deg       1-40 " in out and "    0.7400" in out
    assert "trim code (samples): 7 (45)" in out
    assert "seeds 1 to 40" in out


def test_seeds_are_named_only_when_they_are_the_row_seeds(tmp_path, capsys):
    write_run(tmp_path, [22.0 + 0.025 * k for k in range(40)], [0.3] * 40, seeds=[100 + k for k in range(40)])
    assert mc.main([str(tmp_path)]) == 0
    assert "seeds" not in capsys.readouterr().out


def test_fewer_than_forty_samples_name_no_seeds(tmp_path, capsys):
    write_run(tmp_path, [22.4, 22.6, 22.5, 22.7], [0.3, 0.4, 0.5, 0.2])
    assert mc.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "step_deg            1-4 " in out and "seeds" not in out


# FILES

def test_missing_values_file_fails(tmp_path, capsys):
    write_sample(tmp_path, 1, 22.4, 0.3)
    assert mc.main([str(tmp_path)]) == 1
    assert "values.csv is missing" in capsys.readouterr().err


@pytest.mark.parametrize("text, message", [
    ("", "columns"),
    ("row;where;value;unit;netlist\n", "columns"),
    (HEADER + 'trim_fmax,"tt temp=-40 vdd=1.62",962.3,MHz,layout\n', "0 rows of step_sigma"),
    (HEADER + 'step_sigma,"tt, sigma of 2 samples",0.1x,deg,layout\n', "can't read"),
    (HEADER + 'step_sigma,"tt, worst of 2 samples",0.14,deg,layout\n', "can't read"),
    (HEADER + 'step_sigma,"tt, sigma of 2 samples",0.14\n', "fields"),
])
def test_garbled_values_file_fails(tmp_path, capsys, text, message):
    write_run(tmp_path, [22.4, 22.6], [0.3, 0.4])
    write_values(tmp_path, 0.0, 0, text=text)
    with pytest.raises(mc.MonteCarloError, match=message):
        mc.report(tmp_path)
    assert mc.main([str(tmp_path)]) == 1


def test_missing_sample_figures_fail(tmp_path):
    write_run(tmp_path, [22.4, 22.6, 22.5], [0.3, 0.4, 0.5])
    (tmp_path / "spec/ring_mc/tt_sample_2/post.log").unlink()
    with pytest.raises(mc.MonteCarloError, match="sample 2 gave no figures"):
        mc.report(tmp_path)


def test_garbled_sample_figures_fail(tmp_path):
    write_run(tmp_path, [22.4, 22.6, 22.5], [0.3, 0.4, 0.5])
    (tmp_path / "spec/ring_mc/tt_sample_3/post.log").write_text("step_deg = 22.5\ncode_err_deg = nan?\ncode = 7\n")
    with pytest.raises(mc.MonteCarloError, match="tt_sample_3"):
        mc.report(tmp_path)


def test_missing_sample_folder_fails(tmp_path):
    write_run(tmp_path, [22.4, 22.6, 22.5], [0.3, 0.4, 0.5])
    (tmp_path / "spec/ring_mc/tt_sample_2/post.log").rename(tmp_path / "post.log")
    (tmp_path / "spec/ring_mc/tt_sample_2/run.sp").unlink()
    (tmp_path / "spec/ring_mc/tt_sample_2").rmdir()
    with pytest.raises(mc.MonteCarloError, match="not numbered"):
        mc.report(tmp_path)


def test_run_without_samples_fails(tmp_path):
    write_values(tmp_path, 0.1, 40)
    with pytest.raises(mc.MonteCarloError, match="no sample folders"):
        mc.report(tmp_path)


def test_sample_count_other_than_signoff_s_fails(tmp_path):
    write_run(tmp_path, [22.4, 22.6, 22.5], [0.3, 0.4, 0.5])
    write_values(tmp_path, mc.statistics([22.4, 22.6, 22.5], 22.5)["sigma"], 4)
    with pytest.raises(mc.MonteCarloError, match="over 4 samples"):
        mc.report(tmp_path)


@pytest.mark.parametrize("scale", [0.999, 1.001])
def test_sigma_other_than_signoff_s_fails(tmp_path, scale):
    steps = [22.4, 22.6, 22.5]
    write_run(tmp_path, steps, [0.3, 0.4, 0.5])
    write_values(tmp_path, scale * mc.statistics(steps, 22.5)["sigma"], 3)
    with pytest.raises(mc.MonteCarloError, match="signoff's step_sigma"):
        mc.report(tmp_path)


# RECORDED SAMPLES

def test_record_reads_back(tmp_path):
    write_run(tmp_path, [22.3, 22.7, 22.5], [0.4, 0.6, 0.2])
    out = tmp_path / "samples.csv"
    assert mc.record(tmp_path, "signoff run at commit 0000000", out) == 3
    assert out.read_text().startswith("# written by python -m abelo.mc --record")
    found = mc.recorded(out)
    assert found["step_deg"] == [22.3, 22.7, 22.5] and found["code_err_deg"] == [0.4, 0.6, 0.2]
    assert found["seed"] == [1.0, 2.0, 3.0] and found["code"] == [7.0, 7.0, 7.0]


def test_record_without_its_run_is_refused(tmp_path):
    write_run(tmp_path, [22.3, 22.7], [0.4, 0.6])
    with pytest.raises(mc.MonteCarloError, match="name the run"):
        mc.record(tmp_path, " ", tmp_path / "samples.csv")


@pytest.mark.parametrize("text, message", [
    (None, "missing"),
    ("sample,seed,code,step_deg,code_err_deg\n1,1,7,22.3,0.4\n", "name the run"),
    ("# written by python -m abelo.mc --record from x; run: y\nsample,seed,step_deg\n1,1,22.3\n", "columns"),
    ("# written by python -m abelo.mc --record from x; run: y\nsample,seed,code,step_deg,code_err_deg\n1,1,7,22.3x,0.4\n", "can't read"),
    ("# written by python -m abelo.mc --record from x; run: y\nsample,seed,code,step_deg,code_err_deg\n1,1,7,22.3\n", "can't read"),
    ("# written by python -m abelo.mc --record from x; run: y\nsample,seed,code,step_deg,code_err_deg\n2,2,7,22.3,0.4\n", "numbered"),
])
def test_missing_or_garbled_recorded_file_fails(tmp_path, text, message):
    path = tmp_path / "samples.csv"
    if text is not None:
        path.write_text(text)
    with pytest.raises(mc.MonteCarloError, match=message):
        mc.recorded(path)
