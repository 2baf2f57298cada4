import pytest

from model import MissingConstant, cold_start, constant, read_package, relock
from model.package import parse_value
from model_cases import CASES, PACKAGE, synthetic


def test_reads_the_project_package():
    package = read_package(PACKAGE)
    assert constant(package, "STARTUP_CYCLES") == 32
    assert constant(package, "WINDOW_CYCLES") == 64
    assert constant(package, "COUNT_TARGET") == 128
    assert constant(package, "RELOCK_WAIT_CYCLES") == 32


@pytest.mark.parametrize("text, value", [("64", 64), ("1_024", 1024), ("8'd200", 200), ("'h40", 64), ("4'b1010", 10)])
def test_literals(text, value):
    assert parse_value(text) == value


def test_expressions_of_earlier_constants():
    package = read_package(CASES / "model_package_expression.sv")
    assert package == {"EDGE_COUNT_BITS": 12, "COUNT_BITS": 13, "LONG_WINDOW_CYCLES": 1024, "MASK": 8191}


@pytest.mark.parametrize("text", ["LATER + 1", "$clog2(4)", "1.5", "2 ** 3", "", "X1_2 + 1"])
def test_unreadable_values_raise(text):
    with pytest.raises(ValueError):
        parse_value(text, {"X12": 1})


def test_missing_constant_raises():
    with pytest.raises(MissingConstant):
        constant(read_package(PACKAGE), "NO_SUCH_WINDOW")


def test_garbled_value_raises():
    with pytest.raises(ValueError, match="sixty_four"):
        read_package(CASES / "model_package_garbled.sv")


def test_missing_file_raises():
    with pytest.raises(FileNotFoundError):
        read_package(CASES / "model_no_such_package.sv")


def test_duplicate_raises(tmp_path):
    path = tmp_path / "twice.sv"
    path.write_text("package p;\n  localparam int A = 1;\n  localparam int A = 2;\nendpackage\n")
    with pytest.raises(ValueError, match="twice"):
        read_package(path)


def test_sequence_without_a_window_raises():
    package = read_package(CASES / "model_package_no_window.sv")
    with pytest.raises(MissingConstant, match="WINDOW_CYCLES"):
        cold_start(synthetic(), package)
    with pytest.raises(MissingConstant, match="WINDOW_CYCLES"):
        relock(synthetic(), package)


def test_search_resolution_is_one_count_of_the_package():
    from model.blocks import SEARCH_RESOLUTION
    assert SEARCH_RESOLUTION == 1 / constant(read_package(PACKAGE), "COUNT_TARGET")
