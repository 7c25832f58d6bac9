# Writing several files at once

import pytest

from spandiff.output import write_together


def test_every_file_is_written_and_no_part_file_stays(tmp_path):
    first, second = tmp_path / "a" / "one.txt", tmp_path / "b" / "two.gds"
    write_together({first: "one\n", second: lambda path: path.write_bytes(b"\x00\x06")})
    print(sorted(p.relative_to(tmp_path).as_posix() for p in tmp_path.rglob("*") if p.is_file()))
    assert first.read_text() == "one\n" and second.read_bytes() == b"\x00\x06"
    assert not list(tmp_path.rglob("*.part"))


@pytest.mark.parametrize("failing", [0, 1], ids=["first_fails", "last_fails"])
def test_a_failing_file_leaves_every_old_file_as_it_was(failing, tmp_path):
    paths = [tmp_path / "one.txt", tmp_path / "two.txt"]
    for path in paths:
        path.write_text("old\n")

    def broken(path):
        path.write_text("half")
        raise OSError("disk full")

    contents = ["new\n", "new\n"]
    contents[failing] = broken
    with pytest.raises(OSError, match="disk full"):
        write_together(dict(zip(paths, contents)))
    print([path.read_text() for path in paths])
    assert [path.read_text() for path in paths] == ["old\n", "old\n"]
    assert not list(tmp_path.glob("*.part"))
