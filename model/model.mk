# model/model.mk: the phase-domain DCO and divider, included by the top Makefile and run from the
# project root.
#   make va   build/osdi/dco_pd.osdi and build/osdi/div_pd.osdi from model/*.va by OpenVAF
#   make lock a cold start at tt, N = 20, on the model fitted to tests/cases (no transistor run):
#             lock time and codes, and the lock transient in plots/lock_model_tt.png
# Each model is compiled under a temporary name and renamed into place (the checkout is shared).

OPENVAF  ?= openvaf
VA_OSDI  := build/osdi/dco_pd.osdi build/osdi/div_pd.osdi

.PHONY: va lock

build/osdi/%.osdi: model/%.va
	@command -v $(OPENVAF) >/dev/null || { echo "va: openvaf not found" >&2; exit 1; }
	@mkdir -p build/osdi
	@tmp=$$(mktemp build/osdi/$*.XXXXXX) && \
	if $(OPENVAF) $< -o $$tmp.osdi > $$tmp.log 2>&1 && test -s $$tmp.osdi; \
	then mv -f $$tmp.osdi $@ && rm -f $$tmp $$tmp.log; \
	else cat $$tmp.log >&2; rm -f $$tmp $$tmp.osdi; echo "va: $< failed ($$tmp.log)" >&2; exit 1; fi

va: $(VA_OSDI)

LOCK_NAME ?= make lock: model cold start at tt, N = 20, fit of tests/cases/dco_points_tt.json and detector_tt.json
lock: deps va cosim
	$(PYTHON) model/cold.py --ratio 20 --dir build/lock --plot plots/lock_model_tt.png --name "$(LOCK_NAME)"
