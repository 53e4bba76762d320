"""Top of the Meyer power detector."""

from dataclasses import dataclass, field

from bakrune.blocks.bias_gen import BiasGen
from bakrune.blocks.gmc_filter import GmcFilter
from bakrune.blocks.meyer_core import MeyerCore
from bakrune.blocks.rf_input import RfInput
from bakrune.netlist import Instance, Port
from bakrune.primitives.base import Described, check_name, check_type


@dataclass(frozen=True)
class MeyerDetector(Described):
    """RF input network, detector core, bias and the filter from OP and ON to OUTP and OUTN."""

    name: str = "meyer_detector"
    rf_input: RfInput = field(default_factory=RfInput)
    core: MeyerCore = field(default_factory=MeyerCore)
    bias: BiasGen = field(default_factory=BiasGen)
    filter: GmcFilter = field(default_factory=GmcFilter)
    has_layout = False

    def __post_init__(self):
        check_name("name", self.name)
        for field_name, kind in (("rf_input", RfInput), ("core", MeyerCore), ("bias", BiasGen), ("filter", GmcFilter)):
            check_type(field_name, getattr(self, field_name), kind)

    def ports(self) -> tuple[Port, ...]:
        return (Port("RFIN", "input"), Port("OUTP", "output"), Port("OUTN", "output"),
                Port("VDD", "inout", "power"), Port("VSS", "inout", "ground"))

    def children(self) -> list[Described]:
        return [self.rf_input, self.core, self.bias, self.filter]

    def devices(self):
        nets = {
            self.rf_input.name: {"RFIN": "RFIN", "G1": "G1", "G2": "G2", "VB": "VB", "VSS": "VSS"},
            self.core.name: {"VDD": "VDD", "VSS": "VSS", "G1": "G1", "G2": "G2", "VB": "VB",
                             "OP": "OP", "ON": "ON"},
            self.bias.name: {"VDD": "VDD", "VSS": "VSS", "IREF": "VB", "PB": "PB"},
            self.filter.name: {"OP": "OP", "ON": "ON", "OUTP": "OUTP", "OUTN": "OUTN", "PB": "PB",
                               "VDD": "VDD", "VSS": "VSS"},
        }
        instances = []
        for tag, child in zip(("input", "core", "bias", "filter"), self.children()):
            connections = tuple(nets[child.name][port.name] for port in child.ports())
            instances.append(Instance(tag, child.name, connections))
        return instances
