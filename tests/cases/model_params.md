# model_params.json

This is a test input for the parameter check and the model bench's tests. It holds the logic bench's parameter table (logic_params.json) with the three start-up keys added. The start-up values are plausible test values (1.2 us after en, 0.9 us after a fine step, a release step of -0.04 %), not measurements.
