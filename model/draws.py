from howlatch.devices import NetlistError
from model.kit import DRAWS, nominal


def draws(spice, rows, devices):
    """Each device's draws in their own sigmas, in the order of the kit's draws."""
    found = []
    for row in rows:
        device = devices.get(row["device"])
        if device is None:
            raise NetlistError(f"{row['device']} of the block benches is not in this netlist")
        found.append([(spice.value(device.parameter(name)) - nominal(name, device.width, device.length)) / row["sigmas"][name]
                      for name in DRAWS])
    return found


def weights(rows):
    return [[row["weights"][name] for name in DRAWS] for row in rows]


def linear_offset(spice, parameters, devices):
    """The sample's offset as the model's weights give it, about the fixture's offset without mismatch."""
    rows = parameters["devices"]
    return parameters["offset_nominal"] + sum(
        draw * weight for device_draws, device_weights in zip(draws(spice, rows, devices), weights(rows))
        for draw, weight in zip(device_draws, device_weights))
