from model.measure import calibrated_code, measure_blocks, step_response

__all__ = ["calibrated_code", "measure_blocks", "step_response"]
