#-------------------------------------------------------------------------------
# test_settings.py   variables of a command bench
#-------------------------------------------------------------------------------

import pytest

from settings import Settings


class BenchError(Exception):
    pass


def test_values_are_read():
    settings = Settings({"SIGNOFF_DIR": " run/1 ", "SIGNOFF_VDD": "1.08"}, BenchError)
    assert settings.text("SIGNOFF_DIR") == "run/1"
    assert settings.number("SIGNOFF_VDD") == pytest.approx(1.08)


@pytest.mark.parametrize("environment", [{}, {"SIGNOFF_VDD": ""}, {"SIGNOFF_VDD": "  "}])
def test_missing_value_fails(environment):
    with pytest.raises(BenchError, match="not set"):
        Settings(environment, BenchError).number("SIGNOFF_VDD")


def test_garbled_number_fails():
    with pytest.raises(BenchError, match="not a number"):
        Settings({"SIGNOFF_VDD": "1.2V"}, BenchError).number("SIGNOFF_VDD")
