import pytest

from dacrel.pending import PendingError, accuracy_rows, is_accuracy_row, main


@pytest.mark.parametrize("key", ["dacrel:spec:line_unseen", "dacrel:arcs:inv_4", "dacrel:reference",
                                 "dacrel-dense:spec:proximity_same", "*:spec:*", "dacrel:*:x"])
def test_accuracy_rows_are_found(key):
    assert is_accuracy_row(key)


@pytest.mark.parametrize("key", ["dacrel:liberty:inv_4/tt/present", "dacrel:rebuilt", "miss:spec",
                                 "step4:quiet_newton", "nokit:spec:line_unseen", "dacrelx:spec:a"])
def test_other_rows_pass(key):
    assert not is_accuracy_row(key)


def test_committed_list_holds_no_accuracy_row():
    assert accuracy_rows("signoff/pending") == []
    assert main(["signoff/pending"]) == 0


def test_list_with_an_accuracy_row_fails(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# header\nstep6:spef  not written\ndacrel:spec:line_unseen  ratio 1.3\n")
    assert accuracy_rows(path) == [(3, "dacrel:spec:line_unseen")]
    assert main([str(path)]) == 1


@pytest.mark.parametrize("text", ["step6:spef\n", "nocolon  reason\n"])
def test_garbled_list_fails(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    with pytest.raises(PendingError):
        accuracy_rows(path)
    assert main([str(path)]) == 1


def test_missing_list_fails(tmp_path):
    assert main([str(tmp_path / "absent")]) == 1
