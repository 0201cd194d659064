#-------------------------------------------------------------------------------
# settings.py   environment and output of the bench scripts
#-------------------------------------------------------------------------------

import sys


class Settings:
    def __init__(self, environment, error):
        self.environment = environment
        self.error = error

    def text(self, name):
        value = self.environment.get(name, "").strip()
        if not value:
            raise self.error(f"{name} is not set")
        return value

    def number(self, name):
        try:
            return float(self.text(name))
        except ValueError:
            raise self.error(f"{name} is not a number") from None


def print_figures(script, measure, error):
    """Exit status of a bench script: its figures as name = value lines, or the error on stderr."""
    try:
        figures = measure()
    except error as failure:
        print(f"{script}: {failure}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0
