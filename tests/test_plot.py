from signshare import plot


def test_plot_writes_png(tmp_path):
    source = tmp_path / "function.dat"
    rows = ["time v(outp) v(outn) v(bit) v(bit_valid) v(hold)"]
    for step in range(50):
        rows.append(f"{step * 1e-9} 0.7 0.6 0 0 {1.2 if 10 < step < 40 else 0}")
    source.write_text("\n".join(rows) + "\n")
    target = tmp_path / "out.png"
    assert plot.main([str(source), str(target)]) == 0
    assert target.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_plot_fails_on_missing_input(tmp_path):
    assert plot.main([str(tmp_path / "none.dat"), str(tmp_path / "out.png")]) == 1
    assert plot.main([]) == 2
