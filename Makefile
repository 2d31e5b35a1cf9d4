# delay-window

PYTHON ?= python3
TOOLS = signoff ngspice magic netgen klayout

.PHONY: install tools layout run test pytest signoff clean

tools:
	@for tool in $(TOOLS); do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool (it comes with the machine image)"; exit 1; }; \
	done
	@test -n "$$PDK_ROOT" && test -d "$$PDK_ROOT/sky130A" || { echo "PDK_ROOT does not hold sky130A"; exit 1; }

install: tools
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test]'

layout:
	delay-window layout pd

run: install layout

pytest:
	$(PYTHON) -m pytest -q

signoff:
	@status=0; signoff run signoff/pd.toml || status=$$?; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

test: install layout pytest signoff

clean:
	rm -rf build
