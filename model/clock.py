# ============================================================================
# clock.py   clk_buf insertion delay at the corner
# ============================================================================

from model.spice import FitError


def check(delay):
    """The insertion delay that the slicer bench measured with the lane's clock load."""
    if not 2e-12 < delay < 100e-12:
        raise FitError(f"clk_buf insertion delay {delay * 1e12:.1f} ps is not a buffer's")
    return {"insertion_delay": float(delay)}
