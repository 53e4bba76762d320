from bakrune.primitives.array import Terminals, UnitArray
from bakrune.primitives.guard_ring import GuardRing
from bakrune.primitives.matched_pair import MatchedPair
from bakrune.primitives.mirror import Mirror, Output

__all__ = ["GuardRing", "MatchedPair", "Mirror", "Output", "Terminals", "UnitArray"]
