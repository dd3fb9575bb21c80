// The loop's events and its filter and ring between them
#include <algorithm>
#include <cmath>
#include <sstream>

#include "loop.h"

namespace model {

namespace {

// Segment caps: the pump and pull currents are held for a segment (taken at its midpoint),
// so they must not move much across one.
constexpr double step_quiet = 1e-9;
constexpr double step_pump = 10e-12;
constexpr double step_pull = 2e-12;
constexpr double step_strike = 2e-12;

// The charge a pull's source node drains into vctrl as its switch opens, as a pulse of this shape
constexpr double kick_rise = 5e-12;
constexpr double kick_fall = 50e-12;

// The cal switches and the bias ladder pull vctrl and vc1 to vref within about 100 ns
constexpr double cal_tau = 20e-9;

// Step response of two equal lags, (1 + x) exp(-x), falls to 1/e at x = 2.146
constexpr double two_pole_1e = 2.1461932206205825;

// Ring phase integral: Gauss-Legendre, 4 points on pieces of at most this much vctrl or time
constexpr double piece_volts = 0.5e-3;
constexpr double piece_time = 100e-12;

const double gauss_x[4] = {-0.8611363115940526, -0.3399810435848563, 0.3399810435848563, 0.8611363115940526};
const double gauss_w[4] = {0.3478548451374538, 0.6521451548625461, 0.6521451548625461, 0.3478548451374538};

// Device noise drawn once a reference cycle: a 1/f bank with four poles a decade from 100 Hz
constexpr double pi = 3.14159265358979323846;
constexpr double boltzmann = 1.380649e-23;
constexpr int poles_per_decade = 4;
constexpr double flicker_low = 100.0;

std::mt19937_64 engine_for(unsigned seed, unsigned source)
{
    std::seed_seq sequence{seed, source};
    return std::mt19937_64(sequence);
}

double vref_of(int vsel)
{
    return vsel == 0 ? 0.20 : vsel == 1 ? 0.325 : 0.45;
}

}  // namespace

void lag_advance(std::array<double, 2>& stages, double tau, double dt, double start, double end)
{
    if (tau <= 0) {
        stages = {end, end};
        return;
    }
    double slope = dt > 0 ? (end - start) / dt : 0.0;
    double decay = std::exp(-dt / tau);
    double first = stages[0] - start + slope * tau;
    double second = stages[1] - start + 2 * slope * tau;
    stages[1] = end - 2 * slope * tau + (second + first * dt / tau) * decay;
    stages[0] = end - slope * tau + first * decay;
}

// Moving the reference later by shift takes the error t_fb - t_ref from settled to settled - shift
double window_edge_step(const Params& params, double settled, int side, double inset)
{
    return settled - side * (params.window - inset);
}

double two_pole_tau(double time)
{
    return time / two_pole_1e;
}

// Device noise

// Each lag carries level x 2 ln(r) / (pi f_pole) at low frequency, r the spacing of the poles, so
// that the bank sums to level / f between its end poles.
FlickerSource::FlickerSource(double level, double period, double low_hz, double high_hz)
{
    double spacing = std::pow(10.0, 1.0 / poles_per_decade);
    for (double pole = low_hz; pole <= high_hz * 1.0001; pole *= spacing) {
        double density = level * 2 * std::log(spacing) / (pi * pole);
        double variance = density * pole * pi / 2;
        double decay = std::exp(-2 * pi * pole * period);
        keep.push_back(decay);
        drive.push_back(std::sqrt(variance * (1 - decay * decay)));
        spread.push_back(std::sqrt(variance));
    }
    state.assign(keep.size(), 0.0);
}

// The first call draws each lag from its stationary spread, so that the bank starts settled
double FlickerSource::next(std::mt19937_64& engine)
{
    std::normal_distribution<double> gauss(0.0, 1.0);
    double sum = 0.0;
    for (std::size_t k = 0; k < state.size(); ++k) {
        state[k] = started ? keep[k] * state[k] + drive[k] * gauss(engine) : spread[k] * gauss(engine);
        sum += state[k];
    }
    started = true;
    return sum;
}

// The 1/f banks stop at f_ref / 8, because a lag sampled once a period near f_ref / 2 aliases into
// white noise. Above that the white parts lead by far.
CycleNoise::CycleNoise(const Noise& noise, double ring_hz, double period, double on_time, double r1, unsigned seed)
    : ring_white_rms(std::sqrt(noise.ring_white / (2 * period))),
      ring_scale(ring_hz / noise.f0),
      charge_white_rms(std::sqrt(noise.cp_white / 2 * on_time)),
      on_time(on_time),
      r1_rms(std::sqrt(2 * boltzmann * noise.temp_k * r1 / period)),
      ring_flicker(noise.ring_flicker, period, flicker_low, 0.125 / period),
      pump_flicker(noise.cp_flicker, period, flicker_low, 0.125 / period),
      ring_engine(engine_for(seed, 1)),
      pump_engine(engine_for(seed, 2)),
      r1_engine(engine_for(seed, 3))
{
}

double CycleNoise::ring_offset_hz()
{
    std::normal_distribution<double> gauss(0.0, 1.0);
    double white = ring_white_rms * gauss(ring_engine);
    return ring_scale * (white + ring_flicker.next(ring_engine));
}

double CycleNoise::pump_charge()
{
    std::normal_distribution<double> gauss(0.0, 1.0);
    return charge_white_rms * gauss(pump_engine) + on_time * pump_flicker.next(pump_engine);
}

double CycleNoise::r1_volts()
{
    std::normal_distribution<double> gauss(0.0, 1.0);
    return r1_rms * gauss(r1_engine);
}

Loop::Loop(const Params& params, std::unique_ptr<Logic> logic) : p(params), control(std::move(logic))
{
    codes_from_logic = control != nullptr;
    pfd_skew = p.pfd_skew;
    ref_first = 0.5 * p.ref_period;
    divide = current.m;
    fb_rise_target = 2.0 * divide;
    fb_fall_target = fb_rise_target + 2.0 * (divide - 1);
    inputs.addr = STATUS;
}

Loop::~Loop() = default;

void Loop::set_codes(const Codes& codes)
{
    apply_codes(codes);
    if (started)
        recompute_compensator();
    else {
        divide = codes.m;
        fb_rise_target = ring_phase + 2.0 * divide;
        fb_fall_target = fb_rise_target + 2.0 * (divide - 1);
    }
}

void Loop::set_filter(double vctrl, double vc1)
{
    v2 = vctrl;
    v1 = vc1;
    double settled_p = p.pull_static(0, vctrl - vc1);
    double settled_n = p.pull_static(1, vctrl - vc1);
    gate_p = {settled_p, settled_p};
    gate_n = {settled_n, settled_n};
}

void Loop::set_reference(double first_edge)
{
    ref_first = first_edge;
}

void Loop::set_window(bool inwin)
{
    window_in = inwin;
}

void Loop::set_max_step(double step)
{
    max_step = step;
}

void Loop::hold_off(bool held)
{
    held_off = held;
    if (started)
        recompute_compensator();
}

void Loop::set_fb_jitter(double rms, unsigned seed)
{
    fb_jitter = rms;
    noise.seed(seed);
}

// The ring's noise is referred to the ring's frequency at M, as the phase noise of one ring grows
// with the square of its frequency.
void Loop::set_noise(const Noise& sources, unsigned seed)
{
    double ring_hz = 2.0 * current.m / p.ref_period;
    device_noise = std::make_unique<CycleNoise>(sources, ring_hz, p.ref_period, p.pfd_reset, p.r1, seed);
}

void Loop::set_pfd_skew(double skew)
{
    if (p.pfd_delay + skew <= 0)
        throw ModelError("PFD skew takes dn's delay to zero or below");
    pfd_skew = skew;
}

// Places the ring so that its next fb rise, with the divider's delay, falls at time
void Loop::set_first_fb(double time)
{
    double ring_time = time - p.div_delay - now;
    if (ring_time <= 0)
        throw ModelError("first fb edge must come after the divider's delay");
    fb_rise_target = ring_phase + p.frequency(v2, current.band) * ring_time;
    fb_fall_target = fb_rise_target + 2.0 * (divide - 1);
}

void Loop::step_reference(double time, double shift)
{
    ref_steps.push_back({time, shift});
}

void Loop::add_strike(const Strike& strike)
{
    strikes.push_back(strike);
    schedule(strike.time, Kind::strike, long(strikes.size() - 1));
}

void Loop::at(double time, std::function<void(Loop&)> action)
{
    actions.push_back(std::move(action));
    schedule(time, Kind::action, long(actions.size() - 1));
}

void Loop::write_register(double time, int addr, int data)
{
    at(time, [addr, data](Loop& loop) { loop.writes_pending.push_back({addr, data}); });
}

void Loop::force(double time, Input input, bool value)
{
    schedule(time, Kind::logic_input, long(input), value ? 1.0 : 0.0);
}

void Loop::release(double time, Input input)
{
    schedule(time, Kind::logic_input, long(input), -1.0);
}

void Loop::on_cycle(std::function<void(Loop&, const CycleRecord&)> callback)
{
    cycle_callback = std::move(callback);
}

void Loop::keep_records(bool keep)
{
    keeping = keep;
}

void Loop::sample_phase(double from, double to, double every)
{
    sample_from = from;
    sample_to = to;
    sample_every = every;
    schedule(from, Kind::sample);
}

void Loop::schedule(double time, Kind kind, long tag, double value)
{
    queue.push(Event{time, event_order++, kind, tag, value});
}

// Filter

double Loop::current_at(double vctrl, const Lag& lag_p, const Lag& lag_n) const
{
    double total = 0.0;
    if (up && dn)
        total = p.cp_both(vctrl);
    else if (up)
        total = p.cp_up(vctrl);
    else if (dn)
        total = -p.cp_dn(vctrl);
    else
        total = p.cp_off(vctrl);
    if (switched[0])
        total -= lag_p[1];
    if (switched[1])
        total += lag_n[1];
    return total;
}

// The pulls' gates follow vctrl - vc1 through the first stage and the pull mirror whether or not
// the switches are on, so a pull keeps drawing current for tens of ps after the difference has
// fallen. We take each pull's current as its static table through two equal first-order lags,
// which matches the slow start of the comp block's step response. pull_tau is that response's
// 1/e time.
// The first stage drives a rising gate hard, so only a falling one takes the slower lag at low
// current.
void Loop::gate_advance(double dt, double from, double to, Lag& lag_p, Lag& lag_n) const
{
    Lag* lags[2] = {&lag_p, &lag_n};
    for (int side = 0; side < 2; ++side) {
        Lag& lag = *lags[side];
        double start = p.pull_static(side, from), end = p.pull_static(side, to);
        double tau = end < lag[1] ? p.pull_fall_tau(side, lag[1]) : p.pull_tau[side];
        lag_advance(lag, two_pole_tau(tau), dt, start, end);
    }
}

// Moves vctrl and vc1 by dt from time t0 under a held current plus the strike pulses. The
// charge on both capacitors follows the current, and vctrl - vc1 relaxes through R1 with
// tau = R1 C1 C2 / (C1 + C2).
void Loop::filter_advance(double dt, double held, double t0, double& vctrl, double& vc1) const
{
    if (current.cal) {
        double vref = vref_of(current.vsel);
        double decay = std::exp(-dt / cal_tau);
        vctrl = vref + (vctrl - vref) * decay;
        vc1 = vref + (vc1 - vref) * decay;
        return;
    }

    double capacitance = p.c1 + p.c2;
    double tau = p.r1 * p.c1 * p.c2 / capacitance;
    double charge = p.c1 * vc1 + p.c2 * vctrl + held * dt;
    double settled = held * tau / p.c2 + r1_volts;
    double decay = std::exp(-dt / tau);
    double difference = settled + (vctrl - vc1 - settled) * decay;

    for (const Pulse& pulse : pulses) {
        double age = t0 - pulse.start;
        const double scale[2] = {pulse.fall, pulse.rise};
        const double sign[2] = {1.0, -1.0};
        for (int term = 0; term < 2; ++term) {
            double a = scale[term];
            double c = sign[term] * pulse.amplitude * std::exp(-age / a);
            double fade = std::exp(-dt / a);
            charge += c * a * (1.0 - fade);
            difference += c / p.c2 / (1.0 / tau - 1.0 / a) * (fade - decay);
        }
    }

    vctrl = (charge + p.c1 * difference) / capacitance;
    vc1 = (charge - p.c2 * difference) / capacitance;
}

double Loop::ring_integral(double t0, double dt, double held, double vctrl, double vc1, int band) const
{
    if (dt <= 0)
        return 0.0;
    double end2 = vctrl, end1 = vc1;
    filter_advance(dt, held, t0, end2, end1);
    int pieces = int(std::ceil(std::max(std::fabs(end2 - vctrl) / piece_volts, dt / piece_time)));
    pieces = std::clamp(pieces, 1, 4000);
    double cap = p.band_cap(band);
    double width = dt / pieces;
    double sum = 0.0;
    for (int k = 0; k < pieces; ++k) {
        double middle = (k + 0.5) * width;
        for (int g = 0; g < 4; ++g) {
            double s = middle + 0.5 * width * gauss_x[g];
            double a2 = vctrl, a1 = vc1;
            filter_advance(s, held, t0, a2, a1);
            sum += gauss_w[g] * 0.5 * width * p.ring_drive(a2);
        }
    }
    return sum / cap + ring_offset_hz * dt;
}

double Loop::segment_cap() const
{
    double cap = step_quiet;
    if (up || dn)
        cap = step_pump;
    if (pull_p_on || pull_n_on || switched[0] || switched[1])
        cap = step_pull;
    for (const Pulse& pulse : pulses)
        if (now - pulse.start < 10 * pulse.fall)
            cap = std::min(cap, step_strike);
    if (max_step > 0)
        cap = std::min(cap, max_step);
    return cap;
}

// One segment towards until, cut short at a ring divider crossing or an amplifier crossing
void Loop::advance(double until)
{
    double dt = std::min(until - now, segment_cap());
    bool final_segment = dt >= until - now;

    double i0 = current_at(v2, gate_p, gate_n);
    double m2 = v2, m1 = v1;
    filter_advance(0.5 * dt, i0, now, m2, m1);
    Lag lag_p = gate_p, lag_n = gate_n;
    gate_advance(0.5 * dt, v2 - v1, m2 - m1, lag_p, lag_n);
    double held = current_at(m2, lag_p, lag_n);

    double end = dt;
    enum { none, ring, positive, negative } cause = none;

    // ring crossing
    bool running = current.en;
    double next_target = fb_high ? fb_fall_target : fb_rise_target;
    double swept = 0.0;
    if (running) {
        swept = ring_integral(now, dt, held, v2, v1, current.band);
        if (ring_phase + swept >= next_target) {
            double needed = next_target - ring_phase;
            double low = 0.0, high = dt;
            double guess = std::clamp(needed / std::max(swept / dt, 1.0), 0.0, dt);
            for (int k = 0; k < 60 && high - low > 1e-19; ++k) {
                double phase = ring_integral(now, guess, held, v2, v1, current.band);
                (phase < needed ? low : high) = guess;
                double a2 = v2, a1 = v1;
                filter_advance(guess, held, now, a2, a1);
                double newton = guess + (needed - phase) / (p.ring_drive(a2) / p.band_cap(current.band) + ring_offset_hz);
                guess = (newton > low && newton < high) ? newton : 0.5 * (low + high);
            }
            end = high;
            cause = ring;
        }
    }

    // amplifier crossings, thresholds held at the segment's starting vc1
    {
        double threshold_p = p.threshold_p(v1, current.tp) - (pull_p_on ? p.comp_hysteresis : 0.0);
        double threshold_n = p.threshold_n(v1, current.tn) + (pull_n_on ? p.comp_hysteresis : 0.0);
        auto difference_at = [&](double s) {
            double a2 = v2, a1 = v1;
            filter_advance(s, held, now, a2, a1);
            return a2 - a1;
        };
        double d_end = difference_at(end);
        bool flip_p = (d_end > threshold_p) != cond_p;
        bool flip_n = (d_end < threshold_n) != cond_n;
        if (flip_p || flip_n) {
            auto crossing = [&](double threshold, bool above) {
                double low = 0.0, high = end;
                for (int k = 0; k < 60 && high - low > 1e-18; ++k) {
                    double middle = 0.5 * (low + high);
                    bool state = above ? difference_at(middle) > threshold : difference_at(middle) < threshold;
                    (state == (above ? cond_p : cond_n) ? low : high) = middle;
                }
                return high;
            };
            double at_p = flip_p ? crossing(threshold_p, true) : end;
            double at_n = flip_n ? crossing(threshold_n, false) : end;
            if (flip_p && at_p <= at_n) {
                end = at_p;
                cause = positive;
            } else if (flip_n) {
                end = at_n;
                cause = negative;
            }
        }
    }

    // commit
    if (cause == ring)
        ring_phase = next_target;
    else if (running)
        ring_phase += end == dt ? swept : ring_integral(now, end, held, v2, v1, current.band);
    double start_difference = v2 - v1;
    filter_advance(end, held, now, v2, v1);
    gate_advance(end, start_difference, v2 - v1, gate_p, gate_n);
    now = (final_segment && end == dt) ? until : now + end;
    pulses.erase(std::remove_if(pulses.begin(), pulses.end(),
                                [this](const Pulse& pulse) { return now - pulse.start > 40 * pulse.fall; }),
                 pulses.end());

    if (!(v2 >= 0.0 && v2 <= p.vdd()) || !std::isfinite(v1))
        throw ModelError("vctrl at " + std::to_string(v2) + " V left 0 V to vdd at t = " + std::to_string(now));
    if ((switched[0] && v2 - v1 > p.pull_p.x.back()) || (switched[1] && v1 - v2 > p.pull_n.x.back()))
        throw ModelError("pull on at vctrl - vc1 = " + std::to_string(v2 - v1) + " V, past its table, at t = " +
                         std::to_string(now));

    if (cause == ring) {
        if (fb_high) {
            fb_high = false;
            schedule(now + p.div_delay, Kind::fb_fall);
        } else {
            fb_high = true;
            double jitter = 0.0;
            if (fb_jitter > 0) {
                std::normal_distribution<double> gauss(0.0, fb_jitter);
                jitter = std::clamp(gauss(noise), -0.5 * p.div_delay, 0.5 * p.div_delay);
            }
            schedule(now + p.div_delay + jitter, Kind::fb_rise);
            fb_fall_target = fb_rise_target + 2.0 * (divide - 1);
            divide = current.m;
            fb_rise_target += 2.0 * divide;
            if (fb_fall_target >= fb_rise_target)
                fb_fall_target = fb_rise_target - 1.0;
        }
    } else if (cause == positive) {
        amplifier_input(true, !cond_p);
    } else if (cause == negative) {
        amplifier_input(false, !cond_n);
    }
}

// Compensator

void Loop::amplifier_input(bool positive, bool condition)
{
    bool& cond = positive ? cond_p : cond_n;
    bool output = positive ? trip_p_out : trip_n_out;
    long& generation = positive ? trip_p_generation : trip_n_generation;
    cond = condition;
    ++generation;
    if (condition != output)
        schedule(now + (condition ? p.comp_delay_on : p.comp_delay_off), positive ? Kind::trip_p : Kind::trip_n,
                 generation, condition ? 1.0 : 0.0);
}

// The pull's current follows its fire line by the switch's own delay. The switch gates rise more
// slowly than they fall (fire p drives its switch through the NOR's series pull-up), so each edge
// has its own delay.
void Loop::set_switch(int side, bool on)
{
    ++switch_generation[side];
    double delay = on ? p.switch_on[side] : p.switch_off[side];
    if (delay <= 0)
        switched[side] = on;
    else
        schedule(now + delay, Kind::pull_switch, side * 2 + (on ? 1 : 0), double(switch_generation[side]));
}

// The pulls act while their amplifier has tripped, the pump is quiet and its tail has passed,
// and arm and inwin are both high.
void Loop::recompute_compensator()
{
    for (int pass = 0; pass < 4; ++pass) {
        bool enable = current.arm && !held_off && window_in && !up && !dn && now >= blank_until && !current.cal;
        bool new_p = trip_p_out && enable;
        bool new_n = trip_n_out && enable;
        if ((new_p && !pull_p_on) || (new_n && !pull_n_on))
            if (v1 < 0.20 || v1 > 0.45) {
                std::ostringstream text;
                text << "pull enabled with vc1 at " << v1 << " V, outside the thresholds' 0.20 to 0.45 V, at t = "
                     << now;
                throw ModelError(text.str());
            }
        if (new_p && !pull_p_on) {
            ++fire_count_p;
            ++cycle_fires_p;
        }
        if (new_n && !pull_n_on) {
            ++fire_count_n;
            ++cycle_fires_n;
        }
        bool changed = new_p != pull_p_on || new_n != pull_n_on;
        if (new_p != pull_p_on)
            set_switch(0, new_p);
        if (new_n != pull_n_on)
            set_switch(1, new_n);
        pull_p_on = new_p;
        pull_n_on = new_n;

        // the amplifiers' thresholds move with the hysteresis as a pull starts or stops
        {
            double d = v2 - v1;
            bool above = d > p.threshold_p(v1, current.tp) - (pull_p_on ? p.comp_hysteresis : 0.0);
            bool below = d < p.threshold_n(v1, current.tn) + (pull_n_on ? p.comp_hysteresis : 0.0);
            if (above != cond_p)
                amplifier_input(true, above);
            if (below != cond_n)
                amplifier_input(false, below);
        }
        if (!changed)
            break;
        drive_logic();
    }
}

// Codes and logic

void Loop::apply_codes(const Codes& codes)
{
    bool pfd_fell = current.pfd_en && !codes.pfd_en;
    current = codes;
    if (pfd_fell && (up || dn)) {
        up = dn = false;
        pfd_resetting = false;
        blank_until = now + p.comp_tail;
        schedule(blank_until, Kind::tail_end);
    }
    if (!started)
        divide = codes.m;
}

void Loop::drive_logic()
{
    if (!control)
        return;
    LogicInputs in = inputs;
    in.fb = fb_level;
    in.inwin = window_in;
    in.trip_p = trip_p_out;
    in.trip_n = trip_n_out;
    in.fire_p = pull_p_on;
    in.fire_n = pull_n_on;
    in.dc_hi = current.trim > 16;
    for (const auto& entry : forced) {
        switch (entry.first) {
        case Input::rst_n: in.rst_n = entry.second; break;
        case Input::inwin: in.inwin = entry.second; break;
        case Input::dc_hi: in.dc_hi = entry.second; break;
        case Input::trip_p: in.trip_p = entry.second; break;
        case Input::trip_n: in.trip_n = entry.second; break;
        case Input::fire_p: in.fire_p = entry.second; break;
        case Input::fire_n: in.fire_n = entry.second; break;
        }
    }
    control->eval(ref_high, in);
    Codes codes = control->outputs();
    bool differ = codes.en != current.en || codes.cal != current.cal || codes.vsel != current.vsel ||
                  codes.pfd_en != current.pfd_en || codes.arm != current.arm || codes.band != current.band ||
                  codes.m != current.m || codes.trim != current.trim || codes.tp != current.tp ||
                  codes.tn != current.tn || codes.irq != current.irq;
    if (differ && !in_logic) {
        in_logic = true;
        apply_codes(codes);
        recompute_compensator();
        in_logic = false;
    } else if (differ) {
        apply_codes(codes);
    }
}

// Edges

double Loop::ref_time(long k) const
{
    double base = ref_first + k * p.ref_period;
    for (const auto& step : ref_steps)
        if (base > step.first)
            base += step.second;
    return base;
}

void Loop::ref_edge(double time)
{
    long k = ref_count++;
    ref_high = true;
    if (device_noise) {
        ring_offset_hz = device_noise->ring_offset_hz();
        r1_volts = device_noise->r1_volts();
        pump_charge = device_noise->pump_charge();
    }

    CycleRecord record;
    record.cycle = k;
    record.t_ref = time;
    record.vctrl = v2;
    record.vc1 = v1;
    record.inwin = window_in;
    record.fires_p = cycle_fires_p;
    record.fires_n = cycle_fires_n;
    record.codes = current;
    record.rdata = control ? control->rdata() : 0;
    cycle_fires_p = cycle_fires_n = 0;
    open_cycles[k] = record;
    schedule(time + 0.5 * p.ref_period, Kind::cycle_close, k);

    if (current.pfd_en && !pfd_resetting && !up)
        schedule(time + p.pfd_delay, Kind::up_rise);
    window_edge(true, time);
    drive_logic();

    schedule(time + 0.5 * p.ref_period, Kind::ref_fall);
    schedule(ref_time(ref_count), Kind::ref_rise);
}

void Loop::fb_edge(double time)
{
    fb_times.push_back(time);
    fb_level = true;
    if (current.pfd_en && !pfd_resetting && !dn)
        schedule(time + p.pfd_delay + pfd_skew, Kind::dn_rise);
    window_edge(false, time);
    drive_logic();
}

void Loop::pfd_rise(bool is_up)
{
    if (!current.pfd_en || pfd_resetting)
        return;
    (is_up ? up : dn) = true;
    if (up && dn) {
        pfd_resetting = true;
        schedule(now + p.pfd_reset, Kind::pfd_reset);
    }
    recompute_compensator();
}

// inwin is decided by the later edge of a pair, or W after an edge that found no partner
void Loop::window_edge(bool is_ref, double time)
{
    double other = is_ref ? last_fb : last_ref;
    (is_ref ? last_ref : last_fb) = time;
    if (other >= 0 && time - other <= p.window)
        schedule(time + p.window_delay, Kind::window_set, 0, 1.0);
    else
        schedule(time + p.window, Kind::window_check, is_ref ? 1 : 0, time);
}

void Loop::close_cycle(long k)
{
    auto entry = open_cycles.find(k);
    if (entry == open_cycles.end())
        return;
    CycleRecord record = entry->second;
    open_cycles.erase(entry);

    double half = 0.5 * p.ref_period;
    auto first = std::upper_bound(fb_times.begin(), fb_times.end(), record.t_ref - half);
    for (auto it = first; it != fb_times.end() && *it <= record.t_ref + half; ++it)
        if (!record.fb_found || std::fabs(*it - record.t_ref) < std::fabs(record.error)) {
            record.fb_found = true;
            record.t_fb = *it;
            record.error = *it - record.t_ref;
        }

    ++cycles_closed;
    if (keeping)
        history.push_back(record);
    if (cycle_callback)
        cycle_callback(*this, record);
}

void Loop::handle(const Event& event)
{
    switch (event.kind) {
    case Kind::ref_rise:
        ref_edge(now);
        break;
    case Kind::ref_fall:
        ref_high = false;
        if (writing) {
            inputs.we = false;
            inputs.addr = STATUS;
            writing = false;
        }
        if (!writes_pending.empty()) {
            inputs.we = true;
            inputs.addr = writes_pending.front().first;
            inputs.wdata = writes_pending.front().second;
            writes_pending.erase(writes_pending.begin());
            writing = true;
        }
        drive_logic();
        break;
    case Kind::fb_rise:
        fb_edge(now);
        break;
    case Kind::fb_fall:
        fb_level = false;
        drive_logic();
        break;
    case Kind::up_rise:
        pfd_rise(true);
        break;
    case Kind::dn_rise:
        pfd_rise(false);
        break;
    case Kind::pfd_reset:
        if (pfd_resetting) {
            up = dn = false;
            pfd_resetting = false;
            v2 += pump_charge / p.c2;
            pump_charge = 0.0;
            blank_until = now + p.comp_tail;
            schedule(blank_until, Kind::tail_end);
        }
        recompute_compensator();
        break;
    case Kind::tail_end:
        recompute_compensator();
        break;
    case Kind::pull_switch: {
        int side = int(event.tag / 2);
        bool on = event.tag % 2 == 1;
        if (long(event.value) != switch_generation[side])
            break;
        if (switched[side] && !on && p.switch_kick[side] != 0.0) {
            double charge = side == 0 ? -p.switch_kick[side] : p.switch_kick[side];
            pulses.push_back(Pulse{now, charge / (kick_fall - kick_rise), kick_rise, kick_fall});
        }
        switched[side] = on;
        break;
    }
    case Kind::trip_p:
    case Kind::trip_n: {
        bool positive = event.kind == Kind::trip_p;
        if (event.tag != (positive ? trip_p_generation : trip_n_generation))
            break;
        (positive ? trip_p_out : trip_n_out) = event.value > 0.5;
        recompute_compensator();
        drive_logic();
        break;
    }
    case Kind::window_set:
        if (window_in != (event.value > 0.5)) {
            window_in = event.value > 0.5;
            recompute_compensator();
            drive_logic();
        }
        break;
    case Kind::window_check: {
        double other = event.tag ? last_fb : last_ref;
        if (other < event.value)
            schedule(now + p.window_delay, Kind::window_set, 0, 0.0);
        break;
    }
    case Kind::cycle_close:
        close_cycle(event.tag);
        break;
    case Kind::action:
        actions[std::size_t(event.tag)](*this);
        break;
    case Kind::strike: {
        const Strike& strike = strikes[std::size_t(event.tag)];
        double charge = strike.charge < 0 ? p.strike_charge() : strike.charge;
        pulses.push_back(Pulse{now, strike.sign * charge / (strike.fall - strike.rise), strike.rise, strike.fall});
        break;
    }
    case Kind::sample:
        phase_samples.push_back({now, ring_phase});
        if (now + sample_every <= sample_to + 1e-18)
            schedule(now + sample_every, Kind::sample);
        break;
    case Kind::logic_input: {
        Input input = Input(event.tag);
        if (event.value < 0)
            forced.erase(input);
        else
            forced[input] = event.value > 0.5;
        drive_logic();
        break;
    }
    }
}

void Loop::start()
{
    if (started)
        return;
    started = true;
    if (control) {
        inputs.rst_n = false;
        drive_logic();
        schedule(ref_first + 1.5 * p.ref_period, Kind::action, long(actions.size()));
        actions.push_back([](Loop& loop) {
            loop.inputs.rst_n = true;
            loop.drive_logic();
        });
    }
    schedule(ref_first, Kind::ref_rise);
}

void Loop::run_while(double limit, const std::function<bool()>& going)
{
    start();
    while (now < limit && going()) {
        double next = queue.empty() ? limit : std::min(queue.top().time, limit);
        if (next > now)
            advance(next);
        while (!queue.empty() && queue.top().time <= now) {
            Event event = queue.top();
            queue.pop();
            handle(event);
        }
    }
}

void Loop::run_until(double time)
{
    run_while(time, [] { return true; });
}

void Loop::run_cycles(long count)
{
    long target = cycles_closed + count;
    run_while(1.0, [&] { return cycles_closed < target; });
}

}  // namespace model
