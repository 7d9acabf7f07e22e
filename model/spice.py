from tools.spice import SimulationError, corner

# the closed-loop bench still takes its corner from here
Corner = corner

__all__ = ["Corner", "SimulationError"]
