# outside ci: vgb after the load step of the start-up bench (case c) at tt, ss_hot and ff_cold,
# with its overshoot and settling printed and the step plotted in doc/plots/servo_step.png
SERVO_STEP_CORNERS := tt,ss_hot,ff_cold
SERVO_STEP_JOBS := 3

.PHONY: servo-step
servo-step: all | $(VENV_READY)
	$(PYTHON) scripts/plot_servo.py --corners $(SERVO_STEP_CORNERS) --out $(BUILD)/servo_step --plot doc/plots/servo_step.png --jobs $(SERVO_STEP_JOBS)
