"""The interface bench's switch loads are the CFIA's: each switch device that cells/cfia.spice puts on one of
chopdrv's eight lines stands in benches/interface.sp under the same name, on the same line, with the same
model and sizes (the bench copies them, so a change to the CFIA's switches must reach it)."""
import os

ROOT = os.path.join(os.path.dirname(__file__), "..")
LINES = {"pa", "pab", "pb", "pbb", "qa", "qab", "qb", "qbb"}


def switches(path):
    """{name: (gate, model, sizes)} of every X device whose gate is one of chopdrv's lines."""
    found = {}
    with open(path if os.path.isabs(path) else os.path.join(ROOT, path)) as handle:
        for line in handle:
            words = line.split()
            if (len(words) > 5 and words[0][0] in "Xx" and words[2].lower() in LINES
                    and words[5].startswith("sky130_fd_pr__")):
                found[words[0].upper()] = (words[2].lower(), words[5], tuple(words[6:]))
    return found


def test_the_bench_has_the_cfias_switches():
    cfia, bench = switches("cells/cfia.spice"), switches("benches/interface.sp")
    assert len(cfia) == 20
    assert bench == cfia


def test_a_bench_with_another_size_or_line_differs(tmp_path):
    with open(os.path.join(ROOT, "benches/interface.sp")) as handle:
        text = handle.read()
    wider = tmp_path / "wider.sp"
    wider.write_text(text.replace("XS2ap s2 pab s2 vdd sky130_fd_pr__pfet_01v8_lvt w=17",
                                  "XS2ap s2 pab s2 vdd sky130_fd_pr__pfet_01v8_lvt w=34"))
    moved = tmp_path / "moved.sp"
    moved.write_text(text.replace("XS3a s3 qa s3", "XS3a s3 qb s3"))
    cfia = switches("cells/cfia.spice")
    assert switches(str(wider)) != cfia
    assert switches(str(moved)) != cfia
    assert switches(str(wider))["XS2AP"][2][0] == "w=34"
