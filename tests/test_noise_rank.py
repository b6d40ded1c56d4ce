import pytest

from measure import noise_rank

DEVICES = {
    "onoise.m.xtop.xlna.xm1a.msky130_fd_pr__nfet_01v8_lvt": 4e-6,
    "onoise.m.xtop.xlna.xm1a.msky130_fd_pr__nfet_01v8_lvt.id": 3.9e-6,
    "onoise.m.xtop.xcbamp.xm1.msky130_fd_pr__nfet_01v8": 1e-6,
    "onoise_r.xtop.xlna.xrlp.rbody": 1.2e-6,
    "onoise_r.xtop.xlna.xrlp.rhead": 0.5e-6,
    "onoise_r.xtop.xlna.xrlp.rbody_thermal": 1.2e-6,
    "onoise.m.xtop.xvga1.xm1.msky130_fd_pr__nfet_01v8": 2e-6,
    "onoise.m.xtop.xmixer.xm1.msky130_fd_pr__nfet_01v8": 0.2e-6,
    "onoise.m.xtop.xbias.xmn.msky130_fd_pr__nfet_01v8": 3e-6,
}


def write_raw(path, spectra, points=1):
    names = ["frequency", *spectra]
    lines = ["Title: noise", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines += ["Values:", f" 0\t4.06e4"]
    lines += [f"\t{value}" for value in spectra.values()]
    path.write_text("\n".join(lines) + "\n")


def spectra(total=1e-5, input_nv=20.0):
    return {"onoise_spectrum": total, "input_nv": input_nv, **DEVICES}


def ranking(tmp_path, monkeypatch, capsys, content):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_raw(tmp_path / "noise_spot.raw", content)
    code = noise_rank.main([])
    out, err = capsys.readouterr()
    figures = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    names = dict(line.split(": ") for line in out.splitlines() if ": " in line)
    return code, {key: float(value) for key, value in figures.items()}, names, err


def test_ranks_devices_input_referred(tmp_path, monkeypatch, capsys):
    code, figures, names, _ = ranking(tmp_path, monkeypatch, capsys, spectra())
    assert code == 0
    assert names["noise_top1"] == "xtop.xlna.xm1a"
    assert names["noise_top2"] == "xtop.xbias.xmn"
    assert names["noise_top3"] == "xtop.xvga1.xm1"
    assert names["noise_top4"] == "xtop.xlna.xrlp"
    assert names["noise_top5"] == "xtop.xcbamp.xm1"

    # 20 nV at the input for 10 uV at the output: 2e-3 nV per nV
    assert figures["noise_top1_nv"] == pytest.approx(8.0, rel=1e-6)
    assert figures["noise_top4_nv"] == pytest.approx(2e-3 * 1e3 * (1.2 ** 2 + 0.5 ** 2) ** 0.5, rel=1e-6)


def test_scale_follows_the_gain(tmp_path, monkeypatch, capsys):
    _, low, _, _ = ranking(tmp_path, monkeypatch, capsys, spectra(input_nv=10.0))
    _, high, _, _ = ranking(tmp_path, monkeypatch, capsys, spectra(input_nv=20.0))
    assert high["noise_top1_nv"] == pytest.approx(2 * low["noise_top1_nv"])


def test_fixed_width_resistor_keeps_its_instance_name(tmp_path, monkeypatch, capsys):
    content = spectra()
    for part in ("rbody", "rhead", "rbody_thermal"):
        content[f"onoise_r.xtop.xlna.xrlp.x0.{part}"] = content.pop(f"onoise_r.xtop.xlna.xrlp.{part}")
    code, figures, names, _ = ranking(tmp_path, monkeypatch, capsys, content)
    assert code == 0
    assert names["noise_top4"] == "xtop.xlna.xrlp"
    assert figures["noise_top4_nv"] == pytest.approx(2e-3 * 1e3 * (1.2 ** 2 + 0.5 ** 2) ** 0.5, rel=1e-6)


def test_missing_file_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert noise_rank.main([]) == 1
    assert "noise_spot.raw: file is missing" in capsys.readouterr().err


@pytest.mark.parametrize("damage", ["values", "header", "number"])
def test_garbled_file_fails(tmp_path, monkeypatch, capsys, damage):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    path = tmp_path / "noise_spot.raw"
    write_raw(path, spectra())
    text = path.read_text()
    if damage == "values":
        text = "\n".join(text.splitlines()[:-3]) + "\n"
    elif damage == "header":
        text = text.replace("Values:", "Numbers:")
    else:
        text = text.replace("\t3e-06", "\t3e-0x")
    path.write_text(text)
    assert noise_rank.main([]) == 1
    captured = capsys.readouterr()
    assert "noise_spot.raw" in captured.err
    assert captured.out == ""
