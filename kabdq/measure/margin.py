"""Read timing margin from an eye and the corner's timing budget."""

import warnings

from kabdq.measure import finite_scalar, positive_scalar


class SampleOutsideEye(UserWarning):
    """The sample point lies outside the eye, so the margin counts a negative distance."""


def timing_margin_ui(sample_ps, eye_left_ps, eye_right_ps, ui_ps, step_ps, dcd_ps, skew_ps, aperture_ps,
                     drift_ps, rj_rms_ps=15.0, q=7.03):
    """Return twice the distance from the sample point to the nearer eye edge, less the budget terms, in UI.

    The terms are random jitter at both edges (2 * q * rj_rms_ps), the largest delay step, the DQS
    duty-cycle distortion, the dqs_buf skew, the slicer aperture and the in-band drift.
    """
    sample = finite_scalar("sample_ps", sample_ps)
    left = finite_scalar("eye_left_ps", eye_left_ps)
    right = finite_scalar("eye_right_ps", eye_right_ps)
    ui = positive_scalar("ui_ps", ui_ps)
    q = positive_scalar("q", q)
    terms = {name: finite_scalar(name, value) for name, value in (
        ("step_ps", step_ps), ("dcd_ps", dcd_ps), ("skew_ps", skew_ps), ("aperture_ps", aperture_ps),
        ("drift_ps", drift_ps), ("rj_rms_ps", rj_rms_ps))}
    for name, value in terms.items():
        if value < 0:
            raise ValueError(f"{name} must not be negative, got {value}")

    # An eye wider than the UI means one of them is in other units.
    if right <= left:
        raise ValueError(f"eye_right_ps {right} is not after eye_left_ps {left}")
    if right - left > ui:
        raise ValueError(f"the eye is {right - left} ps wide, more than the UI of {ui} ps")

    distance = min(sample - left, right - sample)
    if distance < 0:
        warnings.warn(f"the sample point {sample} ps lies {-distance} ps outside the eye from {left} to "
                      f"{right} ps, so the margin counts a negative distance", SampleOutsideEye, stacklevel=2)

    jitter = 2 * q * terms.pop("rj_rms_ps")
    return (2 * distance - jitter - sum(terms.values())) / ui
