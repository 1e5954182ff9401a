%:
	@echo "the flow stops here" >&2
	@exit 3
