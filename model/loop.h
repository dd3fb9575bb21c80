// Event-driven model of the BORET loop
#pragma once

#include <array>
#include <complex>
#include <cstdint>
#include <functional>
#include <iosfwd>
#include <map>
#include <memory>
#include <queue>
#include <random>
#include <stdexcept>
#include <string>
#include <vector>

namespace model {

class ModelError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// Piecewise-linear table. Reading it outside its first and last points throws ModelError,
// because the blocks were never simulated there.
struct Table {
    std::string name;
    std::vector<double> x;
    std::vector<double> y;

    double operator()(double at) const;
    double slope(double at) const;
};

// Device noise at the corner, one-sided spectra in SI units. A value left at zero was not given.
struct Noise {
    double f0 = 0.0;              // ring frequency where the sensitivities were taken, Hz
    double ring_white = 0.0;      // S_phi = ring_white / df^2 at the ring output, rad^2 Hz
    double ring_flicker = 0.0;    // S_phi = ring_flicker / df^3, rad^2 Hz^2
    double cp_white = 0.0;        // pump output current with up and dn both on, A^2/Hz
    double cp_flicker = 0.0;      // S_i = cp_flicker / f, A^2
    double temp_k = 0.0;          // for R1's 4 k T R1
};

struct Params {
    Table ring_drive;                  // F*Hz against vctrl
    double ring_cap0 = 0.0;
    std::array<double, 7> ring_cap_bits{};
    double ring_fit_err_pct = 0.0;

    Table cp_up;                       // A into vctrl, up alone
    Table cp_dn;                       // A out of vctrl, dn alone
    Table cp_both;                     // net A into vctrl
    Table cp_off;                      // net A into vctrl

    std::array<double, 2> thr_p{};     // trimmed thresholds at vc1 = 0.20 and 0.45 V
    std::array<double, 2> thr_n{};
    double comp_delay_on = 0.0;
    double comp_delay_off = 0.0;
    double comp_tail = 0.0;
    double comp_hysteresis = 0.0;
    Table pull_p;                      // A drawn from vctrl against vctrl - vc1
    Table pull_n;                      // A pushed into vctrl against vc1 - vctrl
    std::array<double, 2> pull_tau{};    // 1/e time of the pulls' step response, p and n (0: no lag)
    std::array<double, 2> pull_tau_low{};   // the same for a step down to a small difference
    std::array<double, 3> pull_steps{};     // |vctrl - vc1| the steps start from and fall to, V
    std::array<double, 2> switch_on{};   // fire rising to half the pull current, p and n
    std::array<double, 2> switch_off{};  // fire falling to half the pull current, p and n
    std::array<double, 2> switch_kick{}; // C the pull's source node drains as its switch opens, p and n
    int trim_p = 0;
    int trim_n = 0;

    double div_delay = 0.0;
    double pfd_delay = 0.0;
    double pfd_reset = 0.0;
    double pfd_skew = 0.0;             // dn's extra delay for the pump's switching skew, set from cp.static_offset
    double window = 0.0;
    double window_delay = 0.0;

    double r1 = 0.0;
    double c1 = 0.0;
    double c2 = 0.0;
    double ref_period = 0.0;

    Noise noise;
    Table static_offset;               // s, fb after ref at zero net charge (cp bench), against vctrl

    double vdd() const { return ring_drive.x.back(); }
    double band_cap(int band) const;
    double frequency(double vctrl, int band) const;   // ring output, Hz
    double gain(double vctrl, int band) const;        // Hz/V
    double threshold_p(double vc1, int code) const;   // at the trim code in use
    double threshold_n(double vc1, int code) const;
    double pull_static(int side, double difference) const;   // A of pull p (0) or n (1), settled
    double pull_fall_tau(int side, double level) const;      // 1/e time of a falling pull at level A
    double strike_charge() const { return 0.05 * c2; }
};

// The noise keys, or ModelError naming each one missing or not positive
Noise checked_noise(const Params& params);

// Reads `name = v1 v2 ...` lines. A missing file, an unparsed line, a missing name or a table
// of the wrong length throws ModelError.
Params read_params(const std::string& path);
Params parse_params(std::istream& in, const std::string& origin);

// Control lines into the analog loop: the logic's outputs, or codes held by the caller
struct Codes {
    bool en = true;
    bool cal = false;
    int vsel = 1;          // 0: 0.20 V, 1: 0.325 V, 2 or 3: 0.45 V
    bool pfd_en = true;
    bool arm = false;
    int band = 64;
    int m = 16;
    int trim = 16;         // duty trim
    int tp = 0;            // amplifier offset trims
    int tn = 0;
    bool irq = false;
};

struct LogicInputs {
    bool rst_n = false;
    bool fb = false;
    bool inwin = false;
    bool dc_hi = false;
    bool trip_p = false;
    bool trip_n = false;
    bool fire_p = false;
    bool fire_n = false;
    bool we = false;
    int addr = 0;
    int wdata = 0;
};

// The control logic seen from the loop. eval() is called after every change of clk or of any input.
class Logic {
public:
    virtual ~Logic() = default;
    virtual void eval(bool clk, const LogicInputs& in) = 0;
    virtual Codes outputs() const = 0;
    virtual int rdata() const = 0;
};

// The Verilated boret_ctrl (model/logic.cpp, built against build/verilated)
std::unique_ptr<Logic> make_logic();

// Register addresses
enum Register { CTRL = 0, NDIV = 1, BAND = 2, TRIM = 3, OFFP = 4, OFFN = 5, HOLDOFF = 6, STATUS = 7, FIRES = 8 };

// Logic inputs that a bench may force
enum class Input { rst_n, inwin, dc_hi, trip_p, trip_n, fire_p, fire_n };

struct Strike {
    double time = 0.0;
    int sign = +1;            // +1 puts charge onto vctrl
    double charge = -1.0;     // below zero: 50 mV x C2
    double rise = 10e-12;
    double fall = 100e-12;
};

// One reference cycle, closed half a period after its reference edge
struct CycleRecord {
    long cycle = 0;
    double t_ref = 0.0;
    double t_fb = 0.0;        // nearest fb edge within half a period
    bool fb_found = false;
    double error = 0.0;       // t_fb - t_ref
    double vctrl = 0.0;       // at the reference edge
    double vc1 = 0.0;
    bool inwin = false;
    int fires_p = 0;          // pull starts since the previous reference edge
    int fires_n = 0;
    Codes codes;              // at the reference edge
    int rdata = 0;
};

class CycleNoise;

class Loop {
public:
    // Without logic the loop runs on the codes given by set_codes().
    explicit Loop(const Params& params, std::unique_ptr<Logic> logic = nullptr);
    ~Loop();

    // Start state, before the first run call
    void set_codes(const Codes& codes);       // fixed codes; with logic, ignored once it drives
    void set_filter(double vctrl, double vc1);
    void set_reference(double first_edge);     // first reference rising edge (default half a period)
    void set_first_fb(double time);            // ring phase placed for an fb edge at time (fixed codes)
    void set_window(bool inwin);               // lock window state before the first edges
    void set_max_step(double step);            // caps every segment, for accuracy checks
    void set_fb_jitter(double rms, unsigned seed);   // Gaussian, added to every fb edge
    void set_noise(const Noise& noise, unsigned seed);   // device noise drawn once a reference cycle
    void set_pfd_skew(double skew);            // dn rises this much later than up for the same edge
    void hold_off(bool held);                  // pulls kept off whatever arm says, from the next event

    // Stimulus
    void step_reference(double time, double shift);   // reference edges after time move later by shift
    void add_strike(const Strike& strike);
    void at(double time, std::function<void(Loop&)> action);
    void write_register(double time, int addr, int data);   // driven over the next reference edge
    void force(double time, Input input, bool value);
    void release(double time, Input input);
    void on_cycle(std::function<void(Loop&, const CycleRecord&)> callback);
    void keep_records(bool keep);              // default true
    void sample_phase(double from, double to, double every);   // ring phase samples, see samples()

    // Running
    void run_until(double time);
    void run_cycles(long cycles);              // until that many reference cycles have closed
    void run_while(double limit, const std::function<bool()>& going);

    // State
    double time() const { return now; }
    double vctrl() const { return v2; }
    double vc1() const { return v1; }
    double phase() const { return ring_phase; }    // ring output cycles
    bool inwin() const { return window_in; }
    bool fire_p() const { return pull_p_on; }
    bool fire_n() const { return pull_n_on; }
    bool trip_p() const { return trip_p_out; }
    bool trip_n() const { return trip_n_out; }
    double pull_gate_p() const { return gate_p[1]; }   // A that pull p carries while switched on
    double pull_gate_n() const { return gate_n[1]; }
    bool pull_switched_p() const { return switched[0]; }
    bool pull_switched_n() const { return switched[1]; }
    long fires_p() const { return fire_count_p; }
    long fires_n() const { return fire_count_n; }
    long cycles() const { return cycles_closed; }
    const Codes& codes() const { return current; }
    Logic* logic() { return control.get(); }
    const Params& params() const { return p; }
    const std::vector<CycleRecord>& records() const { return history; }
    const std::vector<double>& fb_edges() const { return fb_times; }
    const std::vector<std::pair<double, double>>& samples() const { return phase_samples; }

private:
    enum class Kind {
        ref_rise, ref_fall, fb_rise, fb_fall, up_rise, dn_rise, pfd_reset, tail_end, trip_p, trip_n, pull_switch,
        window_set, window_check, cycle_close, action, strike, sample, logic_input
    };

    struct Event {
        double time;
        std::uint64_t order;
        Kind kind;
        long tag;
        double value;
        bool operator>(const Event& other) const
        {
            return time != other.time ? time > other.time : order > other.order;
        }
    };

    struct Pulse {
        double start;
        double amplitude;     // A at start, into vctrl, a difference of two exponentials
        double rise;
        double fall;
    };

    // segments and closed forms
    using Lag = std::array<double, 2>;   // pull current through the first and second lag, A
    double current_at(double vctrl, const Lag& lag_p, const Lag& lag_n) const;
    void gate_advance(double dt, double from, double to, Lag& lag_p, Lag& lag_n) const;
    void filter_advance(double dt, double current, double t0, double& vctrl, double& vc1) const;
    double ring_integral(double t0, double dt, double current, double vctrl, double vc1, int band) const;
    void advance(double until);
    double segment_cap() const;
    void recompute_compensator();
    void set_switch(int side, bool on);
    void apply_codes(const Codes& codes);
    void drive_logic();
    void schedule(double time, Kind kind, long tag = 0, double value = 0.0);
    void handle(const Event& event);
    void ref_edge(double time);
    void fb_edge(double time);
    void pfd_rise(bool is_up);
    void window_edge(bool is_ref, double time);
    void amplifier_input(bool positive, bool condition);
    void close_cycle(long cycle);
    double ref_time(long cycle) const;
    void start();

    Params p;
    std::unique_ptr<Logic> control;
    Codes current;
    bool codes_from_logic = false;
    bool held_off = false;

    double now = 0.0;
    double v2 = 0.325;
    double v1 = 0.325;
    double ring_phase = 0.0;
    double fb_rise_target = 0.0;
    double fb_fall_target = 0.0;
    bool fb_high = false;
    bool fb_level = false;
    bool writing = false;
    bool in_logic = false;
    int divide = 16;
    double max_step = 0.0;
    double fb_jitter = 0.0;
    std::mt19937_64 noise;
    double pfd_skew = 0.0;
    std::unique_ptr<CycleNoise> device_noise;
    double ring_offset_hz = 0.0;     // ring frequency deviation held over the current cycle
    double r1_volts = 0.0;           // R1's noise voltage held over the current cycle
    double pump_charge = 0.0;        // C added to vctrl as the current cycle's reset pulse ends

    double ref_first = 0.0;
    double ref_shift = 0.0;
    std::vector<std::pair<double, double>> ref_steps;   // time, shift
    long ref_count = 0;
    bool ref_high = false;

    bool up = false;
    bool dn = false;
    bool pfd_resetting = false;
    double blank_until = 0.0;

    bool window_in = false;
    double last_ref = -1.0;
    double last_fb = -1.0;

    bool cond_p = false;
    bool cond_n = false;
    bool trip_p_out = false;
    bool trip_n_out = false;
    long trip_p_generation = 0;
    long trip_n_generation = 0;
    bool pull_p_on = false;
    bool pull_n_on = false;
    Lag gate_p{};
    Lag gate_n{};
    std::array<bool, 2> switched{};           // pull switches, p and n, following fire by their own delays
    std::array<long, 2> switch_generation{};
    long fire_count_p = 0;
    long fire_count_n = 0;
    int cycle_fires_p = 0;
    int cycle_fires_n = 0;

    std::vector<Pulse> pulses;
    std::vector<Strike> strikes;

    LogicInputs inputs;
    std::map<Input, bool> forced;
    std::vector<std::pair<int, int>> writes_pending;
    std::vector<std::function<void(Loop&)>> actions;

    std::priority_queue<Event, std::vector<Event>, std::greater<Event>> queue;
    std::uint64_t event_order = 0;

    std::function<void(Loop&, const CycleRecord&)> cycle_callback;
    bool keeping = true;
    std::map<long, CycleRecord> open_cycles;
    std::vector<CycleRecord> history;
    std::vector<double> fb_times;
    long cycles_closed = 0;

    double sample_from = 0.0;
    double sample_to = -1.0;
    double sample_every = 0.0;
    std::vector<std::pair<double, double>> phase_samples;
    bool started = false;
};

// Linearised loop at one operating point
struct LinearLoop {
    double icp;       // A
    double kvco;      // ring output Hz/V
    int n;            // 2M
    double r1;
    double c1;
    double c2;
    double period;
    bool sampled = true;    // false drops the PFD's sampling delay, for closed-form checks

    double sampling_delay() const { return sampled ? 0.5 * period : 0.0; }
    std::complex<double> loop_gain(double hz) const;    // open loop with the sampling delay
    double open_loop_magnitude(double hz) const;
    double open_loop_phase_deg(double hz) const;
    double unity_hz() const;
    double phase_margin_deg() const;
    double closed_loop_3db_hz() const;
    // Reference cycles before |t(fb) - t(ref)| stays under tol, from an initial error
    int settling_cycles(double initial, double tol, int limit = 400) const;
};

// The reference step that takes the phase error from settled to inset inside the lock window on
// side (+1: fb late)
double window_edge_step(const Params& params, double settled, int side, double inset);

// Two equal first-order lags in cascade, tau each, advanced by dt while their input moves linearly
// from start to end; stages holds the first and the second lag's output. With tau = 0 both follow
// the input.
void lag_advance(std::array<double, 2>& stages, double tau, double dt, double start, double end);

// Time constant of each of two equal lags whose step response falls to 1/e at time
double two_pole_tau(double time);

// vctrl where the band runs at 2M times the reference, or a negative number if the band
// does not reach it inside [low, high]
double lock_vctrl(const Params& params, int band, int m, double low, double high);

// The band that the search settles on for M: lock point inside the window, nearest 0.325 V
int lock_band(const Params& params, int m);

// A 1/f process sampled once a period: one-sided PSD level / f, from a bank of first-order lags
// four to a decade between low_hz and high_hz. Outside that band the spectrum falls away.
class FlickerSource {
public:
    FlickerSource(double level, double period, double low_hz, double high_hz);
    double next(std::mt19937_64& engine);

private:
    std::vector<double> keep;
    std::vector<double> drive;
    std::vector<double> spread;
    std::vector<double> state;
    bool started = false;
};

// The per-cycle draws of the loop's device noise, each source on its own engine so that the
// sources do not disturb each other's sequences
class CycleNoise {
public:
    CycleNoise(const Noise& noise, double ring_hz, double period, double on_time, double r1, unsigned seed);
    double ring_offset_hz();     // held over one period, at the ring output
    double pump_charge();        // C over one reset pulse
    double r1_volts();           // held over one period, in series with R1

private:
    double ring_white_rms;
    double ring_scale;
    double charge_white_rms;
    double on_time;
    double r1_rms;
    FlickerSource ring_flicker;
    FlickerSource pump_flicker;
    std::mt19937_64 ring_engine;
    std::mt19937_64 pump_engine;
    std::mt19937_64 r1_engine;
};

// Output phase noise of the linearised loop, S_phi in rad^2/Hz at the ring output, by source
struct PhaseNoise {
    double hz = 0.0;
    double ring = 0.0;
    double cp = 0.0;
    double r1 = 0.0;
    double total() const { return ring + cp + r1; }
};

// The pump conducts its noise for on_time a reference cycle (the reset pulse)
PhaseNoise output_phase_noise(const LinearLoop& loop, const Noise& noise, double on_time, double hz);

struct Jitter {
    double ring = 0.0;   // s rms
    double cp = 0.0;
    double r1 = 0.0;
    double total = 0.0;
};

// S_phi integrated from low to high and taken to time at the ring's own frequency 2 f_ref N / 2
Jitter integrated_jitter(const LinearLoop& loop, const Noise& noise, double on_time, double low, double high);

// L(f) in dBc/Hz from S_phi
double dbc(double s_phi);

}  // namespace model
