"""jetsam-divider CML and Schmitt-trigger cells for IHP SG13G2"""

CONSTRUCTORS = ("Bias", "CmlLatch")


def __getattr__(name):
    # Load the generators only when a constructor is asked for, so that the checks never import them.
    if name in CONSTRUCTORS:
        from jetsam import cell

        return getattr(cell, name)
    raise AttributeError(f"module 'jetsam' has no attribute {name!r}")


__all__ = list(CONSTRUCTORS)
