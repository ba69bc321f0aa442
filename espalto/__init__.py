# Espalto measurement package

from espalto.measure import MeasureError

__all__ = ["MeasureError"]
