# Measurement errors


class MeasureError(Exception):
    """A measurement that cannot be made from the data it was given."""
