from bakrune.primitives.array import Terminals, UnitArray
from bakrune.primitives.cap_array import CapArray, CapSpec
from bakrune.primitives.guard_ring import GuardRing
from bakrune.primitives.matched_pair import MatchedPair
from bakrune.primitives.mirror import Mirror, Output
from bakrune.primitives.resistor_array import ResistorArray
from bakrune.primitives.shielded_route import Ends, ShieldedRoute

__all__ = ["CapArray", "CapSpec", "Ends", "GuardRing", "MatchedPair", "Mirror", "Output", "ResistorArray",
           "ShieldedRoute", "Terminals", "UnitArray"]
