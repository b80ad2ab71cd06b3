"""jetsam-divider CML and Schmitt-trigger cells for IHP SG13G2"""

__all__ = ["Bias", "CmlLatch", "S2d", "CmlBuf", "Cml2Cmos"]


def __getattr__(name):
    # Load the generators only when a constructor is asked for, so that the checks never import them.
    if name in __all__:
        from jetsam import cell

        return getattr(cell, name)
    raise AttributeError(f"module 'jetsam' has no attribute {name!r}")
