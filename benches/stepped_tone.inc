* stepped tone behind 50 ohm, for decks that set freq t0 tref tstep steps pref pin0 pstep
* step 0 sits at pref for tref and step k at pin0 + k*pstep for tstep, each faded in over one period
.param aref={sqrt(0.4*pow(10, pref/10))} a0={sqrt(0.4*pow(10, pin0/10))} tstop={t0 + tref + (steps - 1)*tstep} dt={1/freq/64}
.func step(t) {t < t0 + tref ? 0 : min(1 + floor((t - t0 - tref)/tstep), steps - 1)}
.func start(k) {k < 1 ? t0 : t0 + tref + (k - 1)*tstep}
.func level(k) {k < 0 ? 0 : k < 1 ? aref : a0*pow(10, k*pstep/20)}
.func fade(t) {min(1, (t - start(step(t)))*freq)}
bsrc src 0 v=time < t0 ? 0 : (level(step(time))*fade(time) + level(step(time) - 1)*(1 - fade(time)))*sin(2*pi*freq*(time - t0))
rsrc src rfin 50
