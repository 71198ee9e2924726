import math

import numpy as np
import pytest

from nerveband.rawfile import RawFileError, find_plot, read_raw, select_plots

R1, C1, GAIN, R2, C2 = 1e3, 1.591549e-6, 21, 10e3, 3.183099e-9
KT = 1.380649e-23 * 300.15

PLOTNAMES = ["AC Analysis", "Integrated Noise", "Noise Spectral Density Curves", "Transient Analysis"]


def band_pass(freq):
    s = 2j * np.pi * freq
    return GAIN * s * R1 * C1 / (1 + s * R1 * C1) / (1 + s * R2 * C2)


@pytest.fixture(scope="module")
def binary(band_pass_run):
    folder, _ = band_pass_run
    return folder / "band_pass.raw"


@pytest.fixture(scope="module")
def ascii_file(band_pass_run):
    folder, _ = band_pass_run
    return folder / "band_pass_ascii.raw"


def test_binary_plots_in_file_order(binary):
    plots = read_raw(binary)
    assert [plot.plotname for plot in plots] == PLOTNAMES
    assert [plot.is_complex for plot in plots] == [True, False, False, False]
    assert plots[0].names == ["frequency", "v(out)", "i(vin)"]
    assert plots[2].names == ["frequency", "inoise_spectrum", "onoise_spectrum"]
    assert plots[3].names == ["time", "v(out)", "v(in)"]
    assert plots[0].title == "buffered first-order band-pass for the raw-file tests"
    assert len(plots[0]) == 301 and len(plots[1]) == 1


def test_ascii_matches_binary(binary, ascii_file):
    for fast, text in zip(read_raw(binary), read_raw(ascii_file), strict=True):
        assert fast.plotname == text.plotname and fast.names == text.names
        for name in fast.names:
            np.testing.assert_allclose(text[name], fast[name], rtol=1e-13, atol=0)


@pytest.mark.parametrize("which", ["binary", "ascii_file"])
def test_ac_matches_circuit(which, request):
    ac = find_plot(read_raw(request.getfixturevalue(which)), "AC Analysis")
    freq = ac["frequency"]
    assert freq.dtype == float and freq[0] == 1 and freq[-1] == pytest.approx(1e6)
    np.testing.assert_allclose(ac["v(out)"], band_pass(freq), rtol=1e-9)

    # ngspice's source current flows from its positive node through the source
    impedance = R1 + 1 / (2j * np.pi * freq * C1)
    np.testing.assert_allclose(ac["i(vin)"], -1 / impedance, rtol=1e-9)


def test_noise_density_matches_circuit(binary):
    noise = find_plot(read_raw(binary), "Noise Spectral Density Curves")
    s = 2j * np.pi * noise["frequency"]
    first = GAIN ** 2 * 4 * KT * R1 / np.abs(1 + s * R1 * C1) ** 2
    density = np.sqrt((first + 4 * KT * R2) / np.abs(1 + s * R2 * C2) ** 2)
    np.testing.assert_allclose(noise["onoise_spectrum"], density, rtol=1e-5)
    np.testing.assert_allclose(noise["inoise_spectrum"], density / np.abs(band_pass(noise["frequency"])), rtol=1e-5)


def test_transient_scale(binary):
    tran = find_plot(read_raw(binary), "Transient Analysis")
    assert tran["time"][0] == 0 and tran["time"][-1] == pytest.approx(5e-3)
    assert np.max(np.abs(tran["v(in)"])) == pytest.approx(1e-3, rel=1e-3)


def test_names_are_case_blind(binary):
    ac = read_raw(binary)[0]
    assert "V(OUT)" in ac
    assert ac["V(OUT)"] is ac["v(out)"]


def test_missing_vector_raises(binary):
    ac = read_raw(binary)[0]
    with pytest.raises(RawFileError, match="no vector 'v\\(nn\\)'"):
        ac["v(nn)"]


def test_missing_plot_raises(binary):
    with pytest.raises(RawFileError, match="no plot named 'DC transfer characteristic'"):
        find_plot(read_raw(binary), "DC transfer characteristic")


def test_several_plots_of_one_name(binary):
    ac = read_raw(binary)[0]
    assert select_plots([ac, ac], "AC Analysis") == [ac, ac]
    with pytest.raises(RawFileError, match="2 plots"):
        find_plot([ac, ac], "AC Analysis")


def test_missing_file_raises(tmp_path):
    with pytest.raises(RawFileError, match="cannot read"):
        read_raw(tmp_path / "absent.raw")


def test_empty_file_raises(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    with pytest.raises(RawFileError, match="empty"):
        read_raw(path)


def cut(source, folder, size):
    data = source.read_bytes()
    if size < 0:
        size += len(data)
    path = folder / f"cut_{size}_{source.name}"
    path.write_bytes(data[:size])
    return path


@pytest.mark.parametrize("size", [60, 200, -20000, -1000, -9, -1])
def test_truncated_binary_raises(binary, tmp_path, size):
    with pytest.raises(RawFileError):
        read_raw(cut(binary, tmp_path, size))


def test_truncated_after_binary_marker_raises(binary, tmp_path):
    data = binary.read_bytes()
    size = data.index(b"Binary:\n") + len(b"Binary:\n")
    with pytest.raises(RawFileError, match="truncated: 0 of 301 points"):
        read_raw(cut(binary, tmp_path, size))


@pytest.mark.parametrize("size", [60, 300, -50000, -3, -2])
def test_truncated_ascii_raises(ascii_file, tmp_path, size):
    with pytest.raises(RawFileError):
        read_raw(cut(ascii_file, tmp_path, size))


def test_truncated_ascii_at_line_end_raises(ascii_file, tmp_path):
    data = ascii_file.read_bytes()
    size = data.rindex(b"\n", 0, len(data) - 3000) + 1
    with pytest.raises(RawFileError, match="truncated"):
        read_raw(cut(ascii_file, tmp_path, size))


def garble(source, folder, old, new):
    data = source.read_bytes()
    assert old in data
    path = folder / f"garbled_{source.name}"
    path.write_bytes(data.replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new, message", [
    (b"No. Points: 301", b"No. Points: 3O1", "not an integer"),
    (b"No. Points: 301", b"No. Points: 300", "does not end after 300 points"),
    (b"No. Points: 301", b"No. Points: 302", "does not end after 302 points"),
    (b"Flags: complex", b"Flags: compleks", "unknown flags"),
    (b"Plotname: AC", b"Plotnome: AC", "lacks plotname"),
    (b"\t1\tv(out)\tvoltage", b"\t1\tv(out)", "garbled variable line"),
    (b"Binary:", b"Binarx:", "expected 'Binary:'"),
])
def test_garbled_binary_header_raises(binary, tmp_path, old, new, message):
    with pytest.raises(RawFileError, match=message):
        read_raw(garble(binary, tmp_path, old, new))


def test_garbled_binary_data_raises(binary, tmp_path):
    data = bytearray(binary.read_bytes())
    start = data.index(b"Binary:\n") + len(b"Binary:\n")
    data[start + 400:start + 408] = b"\xff" * 8
    path = tmp_path / "nan.raw"
    path.write_bytes(bytes(data))
    with pytest.raises(RawFileError, match="not finite"):
        read_raw(path)


def test_garbled_binary_scale_raises(binary, tmp_path):
    data = bytearray(binary.read_bytes())
    start = data.index(b"Binary:\n") + len(b"Binary:\n")
    data[start + 8:start + 16] = np.array([math.pi]).tobytes()
    path = tmp_path / "scale.raw"
    path.write_bytes(bytes(data))
    with pytest.raises(RawFileError, match="imaginary part"):
        read_raw(path)


def test_garbled_ascii_value_raises(ascii_file, tmp_path):
    data = ascii_file.read_bytes()
    start = data.index(b"Values:\n")
    line_end = data.index(b"\n", data.index(b"\n\t", start) + 1)
    path = tmp_path / "value.raw"
    path.write_bytes(data[:line_end - 4] + b"x+00" + data[line_end:])
    with pytest.raises(RawFileError, match="not a number"):
        read_raw(path)


def test_ascii_missing_line_raises(ascii_file, tmp_path):
    data = ascii_file.read_bytes()
    start = data.index(b"\n\t", data.index(b"Values:\n"))
    end = data.index(b"\n", start + 1)
    path = tmp_path / "line.raw"
    path.write_bytes(data[:start] + data[end:])
    with pytest.raises(RawFileError):
        read_raw(path)


NOISE_NAMES = (
    'Title: noise contributions with repeated and spaced names\n'
    'Date: Wed Dec 23 21:00:00  2026\n'
    'Plotname: Noise Spectral Density Curves\n'
    'Flags: real\n'
    'No. Variables: 4\n'
    'No. Points: 2\n'
    'Variables:\n'
    '\t0\tfrequency\tfrequency grid=3\n'
    '\t1\tonoise_n.x1.nmos_flicker\tvoltage-density\n'
    '\t2\tonoise_n.x1.nmos_flicker\tvoltage-density\n'
    '\t3\tonoise_n.xr.nr1_body 1/f noise\tvoltage-density\n'
    'Values:\n'
    ' 0\t1.000000000000000e+02\n'
    '\t3.000000000000000e-08\n'
    '\t4.000000000000000e-08\n'
    '\t1.000000000000000e-09\n'
    '\n'
    ' 1\t1.000000000000000e+03\n'
    '\t3.000000000000000e-09\n'
    '\t4.000000000000000e-09\n'
    '\t1.000000000000000e-10\n'
    '\n'
)


def test_repeated_and_spaced_names_are_kept(tmp_path):
    # written in the layout of ngspice's ascii raw file, as its noiseall output names PSP's two flicker sources
    path = tmp_path / "noise_names.raw"
    path.write_text(NOISE_NAMES)
    plot = read_raw(path)[0]
    assert plot.names == ["frequency", "onoise_n.x1.nmos_flicker", "onoise_n.x1.nmos_flicker#2",
                          "onoise_n.xr.nr1_body 1/f noise"]
    assert plot["onoise_n.x1.nmos_flicker#2"][0] == pytest.approx(4e-8)
    assert plot["onoise_n.xr.nr1_body 1/f noise"][1] == pytest.approx(1e-10)
