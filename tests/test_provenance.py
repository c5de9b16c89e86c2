import hashlib

import pytest

from laoclockgen import provenance


def tree(root):
    """A small project tree with two blocks, a layout script and a bench."""
    (root / "blocks").mkdir(parents=True)
    (root / "benches").mkdir()
    (root / "layout").mkdir()
    (root / "doc").mkdir()
    (root / "blocks" / "vco.spice").write_text(".subckt vco vdd vss\n.ends vco\n")
    (root / "blocks" / "bias.spice").write_text(".subckt bias vdd vss\n.ends bias\n")
    (root / "layout" / "prescaler.py").write_text("# layout\n")
    (root / "benches" / "model.py").write_text("# model bench\n")
    (root / "doc" / "notes.md").write_text("notes\n")
    return root


def stamped(path, root, extra=""):
    path.write_text(f"# Model parameters\n{provenance.stamp(root)}\n{extra}vdd 1.2\n")
    return path


def test_hash_known_answer(tmp_path):
    root = tree(tmp_path / "tree")
    digest = hashlib.sha256()
    for name in ("benches/model.py", "blocks/bias.spice", "blocks/vco.spice", "layout/prescaler.py"):
        digest.update(name.encode() + b"\0" + (root / name).read_bytes() + b"\0")
    print("source hash of the small tree:", provenance.source_hash(root)[:12])
    assert provenance.source_hash(root) == digest.hexdigest()
    assert provenance.stamp(root) == "# sources " + digest.hexdigest()


def test_one_byte_of_a_block_or_bench_changes_the_hash(tmp_path):
    root = tree(tmp_path / "tree")
    before = provenance.source_hash(root)
    block = root / "blocks" / "vco.spice"
    block.write_bytes(block.read_bytes().replace(b"vdd vss", b"vdd vsS"))
    after_block = provenance.source_hash(root)
    (root / "benches" / "model.py").write_text("# model bench \n")
    after_bench = provenance.source_hash(root)
    print("hashes:", before[:8], after_block[:8], after_bench[:8])
    assert len({before, after_block, after_bench}) == 3


def test_a_file_outside_the_sources_leaves_the_hash(tmp_path):
    root = tree(tmp_path / "tree")
    before = provenance.source_hash(root)
    (root / "doc" / "notes.md").write_text("other notes\n")
    assert provenance.source_hash(root) == before


def test_a_tree_without_sources_fails(tmp_path):
    with pytest.raises(provenance.StaleParameters, match="no block or bench sources"):
        provenance.source_hash(tmp_path)


def test_check_passes_on_a_fresh_stamp(tmp_path):
    root = tree(tmp_path / "tree")
    path = stamped(tmp_path / "params.txt", root)
    provenance.check(path, root=root)


def test_check_fails_once_a_block_changes(tmp_path):
    root = tree(tmp_path / "tree")
    path = stamped(tmp_path / "params.txt", root)
    (root / "blocks" / "bias.spice").write_text(".subckt bias vdd vss en\n.ends bias\n")
    with pytest.raises(provenance.StaleParameters, match="made from other blocks or benches"):
        provenance.check(path, root=root)


def test_check_fails_once_a_block_is_added(tmp_path):
    root = tree(tmp_path / "tree")
    path = stamped(tmp_path / "params.txt", root)
    (root / "blocks" / "pfd.spice").write_text(".subckt pfd\n.ends pfd\n")
    with pytest.raises(provenance.StaleParameters):
        provenance.check(path, root=root)


@pytest.mark.parametrize("case, text, message", [
    ("no stamp", "# Model parameters\nvdd 1.2\n", "found 0"),
    ("two stamps", "# sources HASH\n# sources HASH\nvdd 1.2\n", "found 2"),
    ("short stamp", "# sources 0123abcd\nvdd 1.2\n", "not a SHA-256"),
    ("empty stamp", "# sources \nvdd 1.2\n", "not a SHA-256"),
    ("garbled stamp", "# sources " + "z" * 64 + "\nvdd 1.2\n", "not a SHA-256"),
    ("stamp without its space", "#sources HASH\nvdd 1.2\n", "found 0"),
    ("stamp of another tree", "# sources " + "f" * 64 + "\nvdd 1.2\n", "made from other blocks"),
])
def test_check_fails_without_one_good_stamp(tmp_path, case, text, message):
    root = tree(tmp_path / "tree")
    path = tmp_path / "params.txt"
    path.write_text(text.replace("HASH", provenance.source_hash(root)))
    print(f"parameter file with {case}")
    with pytest.raises(provenance.StaleParameters, match=message):
        provenance.check(path, root=root)


def test_check_fails_on_a_file_that_is_not_text(tmp_path):
    root = tree(tmp_path / "tree")
    path = tmp_path / "params.txt"
    path.write_bytes(provenance.stamp(root).encode() + b"\n\xff\xfe\x00vdd\n")
    with pytest.raises(provenance.StaleParameters, match="not a text file"):
        provenance.check(path, root=root)


def test_check_fails_on_a_missing_file(tmp_path):
    root = tree(tmp_path / "tree")
    with pytest.raises(provenance.StaleParameters, match="no such parameter file"):
        provenance.check(tmp_path / "missing.txt", root=root)


def test_command_line_check_fails_with_a_message(tmp_path, monkeypatch, capsys):
    path = tmp_path / "params.txt"
    path.write_text("# sources " + "0" * 64 + "\nvdd 1.2\n")
    monkeypatch.setattr("sys.argv", ["provenance", "check", str(path)])
    assert provenance.main() == 1
    error = capsys.readouterr().err
    print(error.strip())
    assert "made from other blocks or benches" in error and str(path) in error
