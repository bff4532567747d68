TCLSH ?= tclsh
MODEL_CORNERS := typical slow_cold fast_hot

.PHONY: model lifetime

# block runs, model and transistor sweep at the three corners, about 7 CPU minutes each
model: all
	@echo "model: signoff sim signoff/isslume.toml model at $(MODEL_CORNERS), one corner after the other"
	@for corner in $(MODEL_CORNERS); do \
		echo "model: corner $$corner, running"; \
		signoff sim signoff/isslume.toml model --corner $$corner > build/model_$$corner.log 2>&1; \
		sed 's/^/  /' build/signoff/isslume.sim.model/spec/model/$$corner/command.log 2>/dev/null; \
		grep -E '^row ' build/model_$$corner.log || tail -n 5 build/model_$$corner.log; \
	done
	@echo "model: agreement in % of full scale (400 mV at OUT), limit 1"
	@for corner in $(MODEL_CORNERS); do \
		figure=$$(sed -n 's/^row model_agreement, [^:]*: \([^ ]*\) % FS.*/\1/p' build/model_$$corner.log); \
		printf '  %-10s %s\n' $$corner "$${figure:-no figure}"; \
	done

# the lifetime bench's block runs at typical, then the long table on the model
lifetime: all
	@echo "lifetime: block runs at typical (signoff sim signoff/isslume.toml lifetime)"
	@signoff sim signoff/isslume.toml lifetime --corner typical > build/lifetime_typical.log 2>&1 \
		|| { tail -n 30 build/lifetime_typical.log; exit 1; }
	@grep -E '^(lifetime typical:|row )' build/lifetime_typical.log
	@echo "lifetime: long run on the model, 6 lifetimes from 2 to 30 ns at 3 signal levels, 32 sweeps each"
	$(TCLSH) scripts/lifetime.tcl -record $$(ls -d build/signoff/isslume.sim.lifetime/spec/lifetime/typical)/lifetime.params
