# Model errors


class ModelError(ValueError):
    """A model run that cannot be made from the inputs it was given."""
