"""Circuit records and the SPICE netlist writer."""

import re
from dataclasses import dataclass, field

from aeglay import kit


class CircuitError(ValueError):
    """A circuit that cannot be written or read back."""


@dataclass
class Device:
    """A kit device, written as a subcircuit call with nets in the model's terminal order."""
    name: str
    model: str
    nets: list
    parameters: dict = field(default_factory=dict)


@dataclass
class Instance:
    """A call of one of the project's own subcircuits."""
    name: str
    circuit: "Circuit"
    nets: list


@dataclass
class Circuit:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    instances: list = field(default_factory=list)
    kit: str = kit.KIT

    def add(self, name, model, nets, **parameters):
        self.devices.append(Device(name, model, list(nets), {key: str(value) for key, value in parameters.items()}))

    def call(self, name, circuit, nets):
        self.instances.append(Instance(name, circuit, list(nets)))

    def validate(self):
        """Hold every device to the kit's models and every call to its subcircuit's ports."""
        kit.kit_root(self.kit)
        names = set()
        for item in self.devices + self.instances:
            if item.name in names:
                raise CircuitError(f"{self.name}: instance name {item.name} is used twice")
            names.add(item.name)
            if not item.nets or any(not net or not re.fullmatch(r"[A-Za-z0-9_#.\[\]]+", net) for net in item.nets):
                raise CircuitError(f"{self.name}: {item.name} has an empty or unusual net name in {item.nets}")
        for device in self.devices:
            terminals = kit.model_terminals(device.model, self.kit)
            if len(device.nets) != len(terminals):
                raise CircuitError(
                    f"{self.name}: {device.name} ({device.model}) has {len(device.nets)} nets, "
                    f"the model has {len(terminals)} ({' '.join(terminals)})")
            # Refuse m= because ngspice can drop it silently on a subcircuit call
            if any(key.lower() == "m" for key in device.parameters):
                raise CircuitError(f"{self.name}: {device.name} has m=, repeat the instance instead")
        for instance in self.instances:
            if len(instance.nets) != len(instance.circuit.ports):
                raise CircuitError(
                    f"{self.name}: {instance.name} gives {len(instance.nets)} nets to "
                    f"{instance.circuit.name}, which has {len(instance.circuit.ports)} ports")
        if len(set(self.ports)) != len(self.ports):
            raise CircuitError(f"{self.name}: a port is listed twice in {self.ports}")

    def spice(self):
        """Return the subcircuit as SPICE text, own subcircuits that it calls first."""
        self.validate()
        blocks = []
        for instance in self.instances:
            text = instance.circuit.spice()
            if text not in blocks:
                blocks.append(text)
        lines = [f".subckt {self.name} {' '.join(self.ports)}"]
        for device in self.devices:
            parameters = "".join(f" {key}={value}" for key, value in device.parameters.items())
            lines.append(f"X{device.name} {' '.join(device.nets)} {device.model}{parameters}")
        for instance in self.instances:
            lines.append(f"X{instance.name} {' '.join(instance.nets)} {instance.circuit.name}")
        lines.append(f".ends {self.name}")
        blocks.append("\n".join(lines) + "\n")
        return "\n".join(blocks)

    def write(self, path):
        with open(path, "w") as handle:
            handle.write(f"* {self.name}, written by aeglay.circuit\n\n")
            handle.write(self.spice())


# Reading back

def read_spice(text):
    """Read the subcircuits of a netlist written by Circuit.spice(); device models are not looked up."""
    circuits = {}
    current = None
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None or len(words) < 2:
                raise CircuitError(f"line {number}: unexpected .subckt: {line}")
            current = Circuit(words[1], words[2:])
        elif keyword == ".ends":
            if current is None:
                raise CircuitError(f"line {number}: .ends outside a subcircuit")
            circuits[current.name] = current
            current = None
        elif keyword.startswith("x") and current is not None:
            positional = [word for word in words[1:] if "=" not in word]
            parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            if len(positional) < 2:
                raise CircuitError(f"line {number}: a call with no model: {line}")
            model = positional[-1]
            nets = positional[:-1]
            if model in circuits:
                current.call(words[0][1:], circuits[model], nets)
            else:
                current.devices.append(Device(words[0][1:], model, nets, parameters))
        else:
            raise CircuitError(f"line {number}: cannot read: {line}")
    if current is not None:
        raise CircuitError(f"subcircuit {current.name} has no .ends")
    if not circuits:
        raise CircuitError("no subcircuit in the netlist")
    return circuits
