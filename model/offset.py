from math import sqrt


def root_sum_square(values):
    return sqrt(sum(value * value for value in values))


def device_sigma(weights):
    """Input-referred offset of one device: the kit's draws on it are independent."""
    return root_sum_square(weights)


def group_sigma(devices):
    """Input-referred sigma of a group, from the weights of each of its devices.

    A weight is the input-referred offset that a one-sigma draw of one parameter gives, so a matched pair
    counts both of its devices here and no factor of root two is applied on top.
    """
    return root_sum_square(device_sigma(weights) for weights in devices)


def offset_sigma(input_pair, load_latch, second_stage, first_stage_gain, periphery):
    """Offset sigma at the data lines.

        sigma^2 = sigma_input^2 + sigma_load^2 + (sigma_second / A_first)^2 + sigma_periphery^2

    The second stage's sigma is taken at di and dib, where it faces the first stage's output, so it is
    divided by the first-stage gain at saeb. The other three are already referred to the data lines.
    """
    if first_stage_gain <= 0:
        raise ValueError(f"a first-stage gain of {first_stage_gain} cannot refer the second stage to the input")
    return root_sum_square((input_pair, load_latch, second_stage / first_stage_gain, periphery))


def score(draws, weights):
    """The sample's draws as one figure of unit variance, weighted by the devices' sensitivities.

    draws holds each device's draws in their own sigmas, and weights the input-referred offset of a one-sigma
    draw of each, in volts, in the same order. The weighted sum is the linear offset of the sample, and
    dividing it by its own sigma leaves the pattern of the draws without the size of the weights.
    """
    total = sum(draw * weight for device_draws, device_weights in zip(draws, weights, strict=True)
                for draw, weight in zip(device_draws, device_weights, strict=True))
    spread = group_sigma(weights)
    if spread == 0:
        raise ValueError("every weight is zero, so the draws give no score")
    return total / spread
