#-------------------------------------------------------------------------------
# settings.py   variables that signoff sets for a command bench
#-------------------------------------------------------------------------------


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
