#---------------------------------------------------------------------
# errors.py  Errors of the measurement package
#---------------------------------------------------------------------


class MeasureError(ValueError):
    """A figure cannot be measured from the data given."""


class PolarityError(MeasureError):
    """The output pair is swapped."""
