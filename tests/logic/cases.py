from dataclasses import replace

FRONTEND_OFFSET = 0.015        # volts at the sampler input, both slicers
MONITOR_OFFSET = 0.025         # volts, the monitor's own
TOO_MUCH_LIGHT = 3.0           # times the typical mean photocurrent, past what ioff can sink


def with_frontend_offset(params, volts):
    return replace(params, v_os=params.v_os + volts)


def with_monitor_offset(params, volts):
    return replace(params, mon_offset=params.mon_offset + volts)


def with_light(params, scale):
    """Mean photocurrent and signal scaled together; the injection paths are the lane's own."""
    return params.at_light(scale)


def with_mean_light(params, scale):
    """Mean photocurrent scaled at the same modulation, as from a source of lower extinction."""
    return replace(params, i_mean=params.i_mean * scale)


def eye_centre_ioff(params):
    """ioff code, as a real number, at which the mean level at the data sampler is zero."""
    return (params.z_dc * params.i_mean + params.v_os) / (params.z_dc * params.ioff_lsb)


def trimmed_zero(params):
    """mon_off code, as a real number, at which the monitor decides where the data sampler does."""
    return params.mon_off_mid + params.mon_offset / params.mon_off_step
