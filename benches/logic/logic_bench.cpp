// Self-checking bench of boret_ctrl, closed around the loop model
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <functional>
#include <memory>
#include <random>
#include <set>
#include <string>
#include <vector>

#include "loop.h"

namespace {

using model::Codes;
using model::Input;
using model::Logic;
using model::LogicInputs;
using model::Loop;
using model::Params;
using model::Table;

constexpr double PERIOD = 4e-9;

// logic defaults, as the RTL has them
constexpr long BIAS_CYCLES = 64;
constexpr long SETTLE_CYCLES = 50;
constexpr long HOLDOFF_DEFAULT = 64;
constexpr long LOCK_CYCLES = 32;

constexpr int STATUS_LOCKED = 0x01;
constexpr int STATUS_LOL = 0x02;
constexpr int STATUS_UNREACHABLE = 0x04;
constexpr int STATUS_ARMED = 0x08;
constexpr int STATUS_CLK_OK = 0x10;
constexpr int STATUS_CFG_ERR = 0x20;
constexpr int STATE_FAULT = 3;

int failures = 0;
int checks = 0;
int unreachable_missed = 0;
double cold_start_us = -1.0;
double clk_ok_us = -1.0;

void progress(const std::string& name)
{
    std::fprintf(stderr, "case %s\n", name.c_str());
}

void check(bool good, const std::string& name, const std::string& detail = "")
{
    ++checks;
    if (!good) {
        ++failures;
        std::fprintf(stderr, "FAIL %s%s%s\n", name.c_str(), detail.empty() ? "" : ": ", detail.c_str());
    }
}

std::string text(long value)
{
    return std::to_string(value);
}

// Synthetic loop parameters

// The ring's bits remove capacitance, so code 127 is the fastest. unit is the capacitance of bit 0
// and fastest the capacitance left at code 127.
Params make_params(double unit, double fastest, double drive_mid)
{
    Params p;
    std::vector<double> grid;
    for (int i = 0; i <= 14; ++i)
        grid.push_back(0.05 * i);

    auto table = [&](const std::string& name, const std::function<double(double)>& f) {
        Table t;
        t.name = name;
        t.x = grid;
        for (double v : grid)
            t.y.push_back(f(v));
        return t;
    };

    p.ring_drive = table("ring.drive", [&](double v) { return drive_mid * (1.0 + 0.35 * (v - 0.325)); });
    p.ring_cap0 = fastest + 127 * unit;
    for (int bit = 0; bit < 7; ++bit)
        p.ring_cap_bits[std::size_t(bit)] = -unit * (1 << bit);
    p.ring_fit_err_pct = 0.0;

    // the pump runs out of headroom within 0.1 V of either rail
    p.cp_up = table("cp.i_up", [](double v) { return 50e-6 * std::min(1.0, (0.7 - v) / 0.1); });
    p.cp_dn = table("cp.i_dn", [](double v) { return 50e-6 * std::min(1.0, v / 0.1); });
    p.cp_both = table("cp.i_both", [](double) { return 0.0; });
    p.cp_off = table("cp.i_off", [](double) { return 0.0; });

    p.thr_p = {5e-3, 5e-3};
    p.thr_n = {-5e-3, -5e-3};
    p.comp_delay_on = 0.1e-9;
    p.comp_delay_off = 0.1e-9;
    p.comp_tail = 0.1e-9;
    p.comp_hysteresis = 4e-3;
    Table pull;
    for (int i = 0; i <= 10; ++i) {
        pull.x.push_back(0.01 * i);
        pull.y.push_back(2e-3 * 0.01 * i);
    }
    pull.name = "comp.pull_i_p";
    p.pull_p = pull;
    pull.name = "comp.pull_i_n";
    p.pull_n = pull;
    p.trim_p = 37;
    p.trim_n = 29;

    p.div_delay = 30e-12;
    p.pfd_delay = 20e-12;
    p.pfd_reset = 45e-12;
    p.window = 10e-12;
    p.window_delay = 40e-12;

    p.r1 = 13.4e3;
    p.c1 = 4.5e-12;
    p.c2 = 0.22e-12;
    p.ref_period = PERIOD;
    return p;
}

// ring drive that puts the target for M a factor `above` over band `code` at mid-window
double drive_for(double unit, double fastest, int code, double above, int m)
{
    double cap = fastest + (127 - code) * unit;
    return 2.0 * m / PERIOD * cap / above;
}

// outputs after one reference edge
struct Edge {
    long index;
    Codes codes;
    int addr;
    int rdata;
};

// The logic as the loop sees it, with a probe that records every reference edge, can hold inwin
// low on chosen edges, reads a chosen register, and stands in for the duty detector.
class Probe : public Logic {
public:
    explicit Probe(std::unique_ptr<Logic> logic) : inner(std::move(logic)) {}

    void eval(bool clk, const LogicInputs& in) override
    {
        LogicInputs driven = in;
        long upcoming = long(edges.size()) + 1;
        if (misses.count(upcoming))
            driven.inwin = false;
        if (!in.we && read_address >= 0)
            driven.addr = read_address;
        if (duty_model)
            driven.dc_hi = duty(inner->outputs().trim) > 0.5;

        bool rising = clk && !clock;
        clock = clk;
        inner->eval(clk, driven);
        if (rising)
            edges.push_back(Edge{upcoming, inner->outputs(), driven.addr & 0xf, inner->rdata()});
    }

    Codes outputs() const override { return inner->outputs(); }
    int rdata() const override { return inner->rdata(); }

    std::vector<Edge> edges;
    std::set<long> misses;
    int read_address = -1;
    bool duty_model = false;

    // corrector stand-in: 0.4 % a code, 50 % between codes 13 and 14
    static double duty(int code) { return 0.5 + (code - 13.3) * 0.004; }

private:
    std::unique_ptr<Logic> inner;
    bool clock = false;
};

// One loop with its probe
struct Bench {
    explicit Bench(const Params& params) : params(params)
    {
        auto logic = std::make_unique<Probe>(model::make_logic());
        probe = logic.get();
        loop = std::make_unique<Loop>(params, std::move(logic));
    }

    Params params;
    Probe* probe = nullptr;
    std::unique_ptr<Loop> loop;

    long edge() const { return long(probe->edges.size()); }
    const Edge& last() const { return probe->edges.back(); }
    double now() const { return loop->time(); }

    // status as read on the last edge; -1 when another register was addressed
    int status() const
    {
        const Edge& e = last();
        return e.addr == model::STATUS ? e.rdata : -1;
    }

    // runs edge by edge until done() or the limit; returns whether done() was met
    bool run_until(const std::function<bool()>& done, long limit)
    {
        for (long k = 0; k < limit; ++k) {
            try {
                loop->run_cycles(1);
            } catch (const std::exception&) {
                // last edges, for the log
                const auto& edges = probe->edges;
                for (std::size_t i = edges.size() > 12 ? edges.size() - 12 : 0; i < edges.size(); ++i) {
                    const Codes& c = edges[i].codes;
                    std::fprintf(stderr, "edge %ld: en %d cal %d vsel %d pfd_en %d arm %d band %d m %d status %02x\n",
                                 edges[i].index, c.en, c.cal, c.vsel, c.pfd_en, c.arm, c.band, c.m, edges[i].rdata);
                }
                std::fprintf(stderr, "at %.4g s: vctrl %.4f vc1 %.4f\n", now(), loop->vctrl(), loop->vc1());
                throw;
            }
            if (!probe->edges.empty() && done())
                return true;
        }
        return false;
    }

    bool status_has(int bits) const
    {
        int s = status();
        return s >= 0 && (s & bits) == bits;
    }

    // a register read through the probe, held for three edges
    int read(int addr)
    {
        probe->read_address = addr;
        loop->run_cycles(3);
        int value = last().rdata;
        probe->read_address = -1;
        loop->run_cycles(1);
        return value;
    }

    void write(int addr, int data)
    {
        loop->write_register(now(), addr, data);
    }

    double vctrl_at_edge(long index) const
    {
        for (const auto& r : loop->records())
            if (r.cycle + 1 == index)
                return r.vctrl;
        return -1.0;
    }
};

bool same_drive(const Codes& a, const Codes& b)
{
    return a.cal == b.cal && a.pfd_en == b.pfd_en && a.band == b.band && a.m == b.m && a.vsel == b.vsel;
}

// edges from `from`: the first where arm is low, and the first where cal, pfd_en, band, m or vsel
// differ from their value at `from`
struct Order {
    long arm_low = -1;
    long change = -1;
};

Order order_after(const Bench& b, long from)
{
    Order o;
    const auto& edges = b.probe->edges;
    const Codes& start = edges[std::size_t(from - 1)].codes;
    for (std::size_t i = std::size_t(from); i < edges.size(); ++i) {
        if (o.arm_low < 0 && !edges[i].codes.arm)
            o.arm_low = edges[i].index;
        if (o.change < 0 && !same_drive(edges[i].codes, start))
            o.change = edges[i].index;
    }
    return o;
}

// band 114 sits 0.3 % under 8 GHz at mid-window
Params nominal()
{
    return make_params(0.075e-15, 2.0e-15, drive_for(0.075e-15, 2.0e-15, 114, 1.003, 16));
}

// Cold start to armed; returns the edge where lock was first read
long cold_start(Bench& b, const std::string& name, int m)
{
    progress(name);
    long locked_edge = -1, cal_edge = -1, trim_edge = -1;
    bool ok = b.run_until([&] {
        const Edge& e = b.last();
        if (cal_edge < 0 && e.codes.cal)
            cal_edge = e.index;
        if (trim_edge < 0 && e.codes.tp != 0)
            trim_edge = e.index;
        if (locked_edge < 0 && b.status_has(STATUS_LOCKED))
            locked_edge = e.index - 1;
        return e.codes.arm;
    }, 2500);
    check(ok, name + " locks and arms", "no arm in 2500 cycles");
    if (!ok)
        return -1;

    const Codes& c = b.last().codes;
    double lock_us = locked_edge * PERIOD * 1e6;
    cold_start_us = lock_us;
    check(lock_us <= 5.0, name + " cold start within 5 us", text(long(lock_us * 1000)) + " ns");
    check(c.band == model::lock_band(b.params, m), name + " band nearest mid-window",
          "band " + text(c.band) + ", expected " + text(model::lock_band(b.params, m)));
    check(c.tp == b.params.trim_p && c.tn == b.params.trim_n, name + " offset trims",
          "tp " + text(c.tp) + " tn " + text(c.tn));
    check(c.m == m && !c.cal && c.pfd_en && c.vsel == 1, name + " loop closed at mid vref");

    // the trims start only once the filter has settled at vref
    check(cal_edge > BIAS_CYCLES && trim_edge - cal_edge >= SETTLE_CYCLES, name + " trims after settling",
          "cal at " + text(cal_edge) + ", first trim at " + text(trim_edge));
    double v2 = -1, v1 = -1;
    for (const auto& r : b.loop->records())
        if (r.cycle + 1 == trim_edge) {
            v2 = r.vctrl;
            v1 = r.vc1;
        }
    check(std::fabs(v2 - v1) < 0.3e-3 && std::fabs(v2 - 0.325) < 3e-3, name + " filter settled at the trims",
          "vctrl " + std::to_string(v2) + " vc1 " + std::to_string(v1));

    // arm after HOLDOFF more in-window cycles
    long arm_edge = b.edge();
    long wait = arm_edge - locked_edge;
    check(wait >= HOLDOFF_DEFAULT && wait <= HOLDOFF_DEFAULT + 4, name + " hold-off before arm",
          text(wait) + " cycles from lock to arm");
    return locked_edge;
}

// R7: misses in lock
void case_misses(Bench& b, int missed)
{
    std::string name = "misses_" + text(missed);
    progress(name);
    long first = b.edge() + 10;
    for (long k = 0; k < missed; ++k)
        b.probe->misses.insert(first + k);

    Codes before = b.last().codes;
    bool unlocked = false, changed = false, lol = false;
    long arm_low = -1, arm_back = -1;
    b.run_until([&] {
        const Edge& e = b.last();
        if (e.index >= first && arm_low < 0 && !e.codes.arm)
            arm_low = e.index;
        if (arm_low > 0 && arm_back < 0 && e.codes.arm)
            arm_back = e.index;
        if (e.index >= first && b.status() >= 0 && !(b.status() & STATUS_LOCKED))
            unlocked = true;
        if (b.status() >= 0 && (b.status() & STATUS_LOL))
            lol = true;
        if (!same_drive(e.codes, before))
            changed = true;
        return arm_back > 0;
    }, 600);

    check(arm_low > 0 && arm_low <= first + 3, name + " arm drops at the first miss",
          "arm low at " + text(arm_low) + ", first miss sampled at " + text(first));
    check(!changed, name + " no search or mode change");
    if (missed < 4) {
        check(!unlocked && !lol, name + " stays locked");
        long last_miss = first + missed - 1;
        check(arm_back - last_miss >= HOLDOFF_DEFAULT && arm_back - last_miss <= HOLDOFF_DEFAULT + 4,
              name + " re-arms after HOLDOFF", text(arm_back - last_miss) + " cycles");
    } else {
        check(unlocked && lol, name + " loses lock, sticky lol");
        long last_miss = first + missed - 1;
        long wait = arm_back - last_miss;
        check(wait >= LOCK_CYCLES + HOLDOFF_DEFAULT && wait <= LOCK_CYCLES + HOLDOFF_DEFAULT + 6,
              name + " relocks without search, then arms", text(wait) + " cycles");
        check(b.last().codes.irq, name + " irq on loss of lock");
        b.write(model::STATUS, STATUS_LOL);
        b.loop->run_cycles(4);
        check(b.status() >= 0 && !(b.status() & STATUS_LOL) && !b.last().codes.irq, name + " lol cleared");
    }
}

// No lock within 2 us of losing it: a new search
void case_timeout(Bench& b)
{
    progress("lock_timeout");
    long first = b.edge() + 10;
    for (long k = 0; k < 700; ++k)
        b.probe->misses.insert(first + k);

    long unlocked = -1, search = -1;
    bool armed_at_search = false;
    b.run_until([&] {
        const Edge& e = b.last();
        if (unlocked < 0 && b.status() >= 0 && !(b.status() & STATUS_LOCKED))
            unlocked = e.index - 1;
        if (search < 0 && e.codes.cal) {
            search = e.index;
            armed_at_search = b.probe->edges[std::size_t(e.index - 2)].codes.arm;
        }
        return search > 0;
    }, 800);
    check(unlocked > 0 && search - unlocked >= 500 && search - unlocked <= 503, "lock_timeout new search after 2 us",
          text(search - unlocked) + " cycles from loss of lock");
    check(!armed_at_search, "lock_timeout arm low before cal");
    bool ok = b.run_until([&] { return b.status_has(STATUS_LOCKED | STATUS_ARMED); }, 3000);
    check(ok, "lock_timeout relocks after the new search");
    b.write(model::STATUS, STATUS_LOL);
    b.loop->run_cycles(4);
}

// R7: a write while armed that runs the sequence again
void case_rerun(Bench& b, const std::string& name, int addr, int data, int m)
{
    progress(name);
    long from = b.edge();
    b.write(addr, data);
    bool ok = b.run_until([&] { return b.status_has(STATUS_LOCKED | STATUS_ARMED) && b.edge() > from + 200; }, 3000);
    check(ok, name + " relocks and re-arms");
    Order o = order_after(b, from);
    check(o.arm_low > 0 && o.change > 0 && o.arm_low < o.change, name + " arm falls first",
          "arm low at " + text(o.arm_low) + ", first change at " + text(o.change));
    check(b.last().codes.m == m, name + " M in use", text(b.last().codes.m));
    check(b.last().codes.band == model::lock_band(b.params, m), name + " band");
}

// R7: HOLDOFF writes while armed
void case_holdoff(Bench& b)
{
    progress("holdoff");
    long from = b.edge();
    Codes before = b.last().codes;
    b.write(model::HOLDOFF, 100);
    long arm_low = -1, arm_back = -1;
    bool changed = false;
    b.run_until([&] {
        const Edge& e = b.last();
        if (arm_low < 0 && !e.codes.arm)
            arm_low = e.index;
        if (arm_low > 0 && arm_back < 0 && e.codes.arm)
            arm_back = e.index;
        changed = changed || !same_drive(e.codes, before);
        return arm_back > 0;
    }, 400);
    check(arm_low > 0 && arm_low <= from + 4, "holdoff_write arm drops", text(arm_low - from));
    check(arm_back - arm_low >= 99 && arm_back - arm_low <= 102, "holdoff_write re-arms after 100",
          text(arm_back - arm_low) + " cycles");
    check(!changed, "holdoff_write no mode change");
    check(b.read(model::HOLDOFF) == 100, "holdoff_write read back");

    // under 32 is refused
    b.write(model::HOLDOFF, 20);
    bool dropped = false;
    b.run_until([&] {
        dropped = dropped || !b.last().codes.arm;
        return false;
    }, 8);
    check(!dropped, "holdoff_short arm kept");
    check(b.read(model::HOLDOFF) == 100, "holdoff_short refused, old value kept");
    check(b.read(model::STATUS) & STATUS_CFG_ERR, "holdoff_short cfg_err");
    b.write(model::STATUS, STATUS_CFG_ERR);
    b.loop->run_cycles(4);
    check(!(b.read(model::STATUS) & STATUS_CFG_ERR), "holdoff_short cfg_err cleared");
    b.write(model::HOLDOFF, int(HOLDOFF_DEFAULT));
    b.loop->run_cycles(8);
    b.run_until([&] { return b.last().codes.arm; }, 200);
}

// M outside 8 to 16
void case_ndiv_range(Bench& b)
{
    progress("ndiv_range");
    for (int value : {7, 17, 0, 31}) {
        std::string name = "ndiv_" + text(value);
        Codes before = b.last().codes;
        b.write(model::NDIV, value);
        bool changed = false, dropped = false;
        b.run_until([&] {
            changed = changed || !same_drive(b.last().codes, before);
            dropped = dropped || !b.last().codes.arm;
            return false;
        }, 8);
        check(!changed && !dropped, name + " ignored by the loop",
              std::string(changed ? "codes changed" : "") + (dropped ? " arm dropped" : ""));
        check(b.read(model::NDIV) == before.m, name + " refused, old value kept");
        int status = b.read(model::STATUS);
        check((status & STATUS_CFG_ERR) && b.last().codes.irq, name + " cfg_err and irq");
        b.write(model::STATUS, STATUS_CFG_ERR);
        b.loop->run_cycles(4);
    }
}

// R8: short fire pulses at random phases
void case_fires(Bench& b)
{
    progress("fires");
    std::mt19937 random(20231);
    std::uniform_real_distribution<double> gap(0.6e-9, 12e-9);
    std::bernoulli_distribution polarity(0.5);

    b.write(model::FIRES, 0);
    b.loop->run_cycles(3);

    auto burst = [&](int count) {
        double t = b.now() + 2 * PERIOD;
        double last_p = -1, last_n = -1;
        for (int k = 0; k < count; ++k) {
            t += gap(random);
            bool positive = polarity(random);
            double& last = positive ? last_p : last_n;
            if (last >= 0 && t - last < 0.6e-9)
                t = last + 0.6e-9;
            last = t;
            Input line = positive ? Input::fire_p : Input::fire_n;
            b.loop->force(t, line, true);
            b.loop->force(t + 0.2e-9, line, false);
        }
        b.loop->run_until(t + 5 * PERIOD);
    };

    burst(100);
    int first = b.read(model::FIRES);
    check(first == 100, "fires_100 every pulse counted", text(first));
    burst(200);
    int second = b.read(model::FIRES);
    check(second == 255, "fires_300 saturates at 255", text(second));
    b.write(model::FIRES, 0);
    b.loop->run_cycles(3);
    check(b.read(model::FIRES) == 0, "fires cleared on write");
    b.loop->release(b.now(), Input::fire_p);
    b.loop->release(b.now(), Input::fire_n);
}

// edges from `from` where tp or tn moved with arm high on that edge or the one before
std::vector<long> offset_moves_armed(const Bench& b, long from)
{
    std::vector<long> found;
    const auto& edges = b.probe->edges;
    for (std::size_t i = std::size_t(std::max(from, 2L) - 1); i < edges.size(); ++i) {
        const Codes& now = edges[i].codes;
        const Codes& before = edges[i - 1].codes;
        if ((now.tp != before.tp || now.tn != before.tn) && (now.arm || before.arm))
            found.push_back(edges[i].index);
    }
    return found;
}

std::string edge_list(const std::vector<long>& edges)
{
    std::string list;
    for (std::size_t i = 0; i < edges.size() && i < 4; ++i)
        list += (i ? " " : "edges ") + text(edges[i]);
    return edges.size() > 4 ? list + " and " + text(long(edges.size() - 4)) + " more" : list;
}

// R27: OFFP and OFFN written while the automatic codes are in use change nothing the loop sees
void case_offset_auto(Bench& b)
{
    progress("offset_auto_write");
    Codes before = b.last().codes;
    b.write(model::OFFP, 33);
    b.write(model::OFFN, 26);
    bool moved = false, dropped = false;
    b.run_until([&] {
        const Codes& c = b.last().codes;
        moved = moved || c.tp != before.tp || c.tn != before.tn;
        dropped = dropped || !c.arm;
        return false;
    }, 20);
    check(!moved, "offset_auto_write automatic codes kept");
    check(!dropped, "offset_auto_write arm kept");
    check(b.read(model::OFFP) == b.params.trim_p && b.read(model::OFFN) == b.params.trim_n,
          "offset_auto_write reads the codes in use");
}

// R27: manual offset trims selected while armed. `writes` are sent on consecutive edges with
// CTRL[5] first, `later` halfway through the manual spell. arm must be low on every edge where tp
// or tn moves, stay low while CTRL[5] is set, and return only a full hold-off after it is cleared.
void case_offset_armed(Bench& b, const std::string& name, const std::vector<std::pair<int, int>>& writes,
                       std::pair<int, int> later, int tp, int tn)
{
    progress(name);
    bool ready = b.run_until([&] { return b.status_has(STATUS_LOCKED | STATUS_ARMED); }, 400);
    check(ready, name + " armed before the write");
    long from = b.edge();
    Codes before = b.last().codes;
    b.write(model::CTRL, 0x25);
    for (const auto& w : writes)
        b.write(w.first, w.second);

    // manual spell of 1000 cycles
    long arm_low = -1, armed_after = -1;
    bool changed = false, unlocked = false, sent = false;
    b.run_until([&] {
        const Edge& e = b.last();
        if (arm_low < 0 && !e.codes.arm)
            arm_low = e.index;
        if (arm_low > 0 && armed_after < 0 && e.codes.arm)
            armed_after = e.index;
        changed = changed || !same_drive(e.codes, before);
        unlocked = unlocked || (b.status() >= 0 && !(b.status() & STATUS_LOCKED));
        if (!sent && e.index >= from + 500) {
            b.write(later.first, later.second);
            sent = true;
        }
        return false;
    }, 1000);
    check(arm_low > 0 && arm_low <= from + 3, name + " arm drops",
          arm_low > 0 ? "arm low at " + text(arm_low - from) + " edges" : "arm never low");
    check(arm_low > 0 && armed_after < 0, name + " arm low for 1000 cycles",
          armed_after > 0 ? "armed again after " + text(armed_after - from) + " edges" : "");
    const Codes& manual = b.last().codes;
    check(manual.tp == tp && manual.tn == tn, name + " manual codes in use",
          "tp " + text(manual.tp) + " tn " + text(manual.tn));
    check(b.read(model::OFFP) == tp && b.read(model::OFFN) == tn, name + " manual codes read back");
    check(!changed && !unlocked, name + " stays locked, no mode change");

    // back to the automatic codes
    long cleared = b.edge();
    b.write(model::CTRL, 0x05);
    long back = -1;
    b.run_until([&] {
        if (b.last().codes.arm)
            back = b.last().index;
        return back > 0;
    }, 400);
    const Codes& after = b.last().codes;
    check(back > 0 && back - cleared >= HOLDOFF_DEFAULT + 1 && back - cleared <= HOLDOFF_DEFAULT + 4,
          name + " re-arms after the hold-off once cleared",
          back > 0 ? text(back - cleared) + " edges after the write" : "no arm in 400 cycles");
    check(after.tp == b.params.trim_p && after.tn == b.params.trim_n, name + " automatic codes back",
          "tp " + text(after.tp) + " tn " + text(after.tn));

    std::vector<long> armed_moves = offset_moves_armed(b, from);
    check(armed_moves.empty(), name + " tp and tn move only with arm low", edge_list(armed_moves));
}

// Manual offset trims from reset, so the automatic codes were never trimmed: no arm until a restart
void case_offset_untrimmed()
{
    progress("offset_untrimmed");
    Bench b(nominal());
    b.loop->set_filter(0.0, 0.0);
    b.loop->write_register(20e-9, model::CTRL, 0x25);
    long locked = -1;
    bool armed = false;
    b.run_until([&] {
        armed = armed || b.last().codes.arm;
        if (locked < 0 && b.status_has(STATUS_LOCKED))
            locked = b.edge();
        return locked > 0 && b.edge() > locked + 200;
    }, 2500);
    check(locked > 0, "offset_untrimmed locks");
    check(!armed, "offset_untrimmed no arm with manual codes");

    b.write(model::CTRL, 0x05);
    b.run_until([&] {
        armed = armed || b.last().codes.arm;
        return false;
    }, 400);
    check(!armed, "offset_untrimmed no arm on untrimmed automatic codes");
    check(b.status_has(STATUS_LOCKED), "offset_untrimmed stays locked");

    b.write(model::CTRL, 0x07);
    long from = b.edge();
    bool ok = b.run_until([&] { return b.status_has(STATUS_LOCKED | STATUS_ARMED) && b.edge() > from + 200; }, 3000);
    check(ok && b.last().codes.tp == b.params.trim_p && b.last().codes.tn == b.params.trim_n,
          "offset_untrimmed restart trims and arms", "tp " + text(b.last().codes.tp) + " tn " + text(b.last().codes.tn));
    std::vector<long> armed_moves = offset_moves_armed(b, 1);
    check(armed_moves.empty(), "offset_untrimmed codes never move while armed", edge_list(armed_moves));
}

// Manual band, duty trim and offset trims by CTRL bits
void case_manual(Bench& b, int m)
{
    progress("manual");
    int band = model::lock_band(b.params, m);
    b.write(model::BAND, band);
    b.write(model::TRIM, 21);
    b.write(model::OFFP, 38);
    b.write(model::OFFN, 30);
    b.write(model::CTRL, 0x3d);
    long from = b.edge();
    bool other_band = false, dropped = false, armed = false;
    long locked = -1;
    b.run_until([&] {
        other_band = other_band || b.last().codes.band != band;
        armed = armed || (dropped && b.last().codes.arm);
        dropped = dropped || !b.last().codes.arm;
        if (locked < 0 && b.status_has(STATUS_LOCKED) && b.edge() > from + 200)
            locked = b.edge();
        return locked > 0 && b.edge() > locked + 200;
    }, 2000);
    const Codes& c = b.last().codes;
    check(locked > 0, "manual relocks");
    check(dropped && !armed, "manual offsets keep arm low");
    check(!other_band, "manual band held, no search");
    check(c.trim == 21 && c.tp == 38 && c.tn == 30, "manual trim and offsets in use",
          "trim " + text(c.trim) + " tp " + text(c.tp) + " tn " + text(c.tn));
    check(b.read(model::BAND) == band && b.read(model::TRIM) == 21 && b.read(model::OFFP) == 38,
          "manual values read back");

    // back to calibration
    b.write(model::CTRL, 0x05);
    from = b.edge();
    bool ok = b.run_until([&] { return b.status_has(STATUS_LOCKED | STATUS_ARMED) && b.edge() > from + 200; }, 3000);
    check(ok && b.last().codes.tp == b.params.trim_p && b.last().codes.tn == b.params.trim_n,
          "calibrated offsets after manual mode");
}

// R4: neighbour comparison and end bands
void case_band(const std::string& name, const Params& params, int m, int expected, bool far_end,
               int other = -1)
{
    progress(name);
    Bench b(params);
    b.loop->write_register(20e-9, model::NDIV, m);
    bool far_seen = false;
    long locked_edge = -1;
    bool ok = b.run_until([&] {
        const Edge& e = b.last();
        if (e.codes.cal && e.codes.vsel != 1)
            far_seen = true;
        if (locked_edge < 0 && b.status_has(STATUS_LOCKED))
            locked_edge = e.index;
        return locked_edge > 0 || (b.status() >= 0 && (b.status() >> 6) == STATE_FAULT);
    }, 2000);
    check(ok && locked_edge > 0, name + " locks", ok ? "FAULT" : "no lock in 2000 cycles");
    int band = b.last().codes.band;
    check(band == expected || band == other, name + " band", text(band) + ", expected " + text(expected));
    check(far_seen == far_end, name + (far_end ? " end band checked at the far end" : " no end-band check"));
    double v = b.vctrl_at_edge(locked_edge);
    check(v >= 0.20 && v <= 0.45, name + " lock point inside the window", std::to_string(v));
    check(locked_edge * PERIOD <= 5e-6, name + " cold start within 5 us");
}

// A ratio that no band reaches
void case_unreachable(const std::string& name, const Params& params, int m)
{
    progress(name);
    Bench b(params);
    b.loop->write_register(20e-9, model::NDIV, m);
    bool claimed = false, closed = false;
    bool ok = b.run_until([&] {
        const Edge& e = b.last();
        claimed = claimed || b.status_has(STATUS_LOCKED) || e.codes.arm;
        closed = closed || e.codes.pfd_en;
        return b.status() >= 0 && (b.status() >> 6) == STATE_FAULT;
    }, 2000);
    b.loop->run_cycles(100);
    int status = b.status();
    bool flagged = ok && status >= 0 && (status & STATUS_UNREACHABLE) && (status >> 6) == STATE_FAULT;
    check(flagged, name + " unreachable and FAULT", "status " + text(status));
    check(!claimed && !closed, name + " no lock claimed, loop never closed");
    check(b.last().codes.irq && b.last().codes.cal && !b.last().codes.pfd_en, name + " irq, filter held at vref");
    if (!flagged || claimed)
        ++unreachable_missed;
}

void run()
{
    // cold start, then misses, register writes and fires in the same loop
    {
        Bench b(nominal());
        b.probe->duty_model = true;
        b.loop->set_filter(0.0, 0.0);
        long locked = cold_start(b, "cold_start", 16);
        if (locked > 0) {
            b.run_until([&] { return b.status_has(STATUS_CLK_OK); }, 400);
            check(b.status_has(STATUS_CLK_OK), "duty trim ends with clk_ok");
            if (b.status_has(STATUS_CLK_OK))
                clk_ok_us = b.edge() * PERIOD * 1e6;
            check(b.last().codes.trim == 13, "duty trim code", text(b.last().codes.trim));

            for (int missed : {1, 3, 4, 5})
                case_misses(b, missed);
            case_timeout(b);
            case_holdoff(b);
            case_ndiv_range(b);
            case_rerun(b, "ndiv_same_armed", model::NDIV, 16, 16);
            case_rerun(b, "restart_armed", model::CTRL, 0x07, 16);
            case_rerun(b, "ndiv_12_armed", model::NDIV, 12, 12);
            case_fires(b);
            case_offset_auto(b);
            case_offset_armed(b, "ctrl5_armed", {}, {model::OFFP, 34}, 34, 26);
            case_offset_armed(b, "offp_armed", {{model::OFFP, 35}}, {model::OFFN, 27}, 35, 27);
            case_offset_armed(b, "offn_armed", {{model::OFFN, 30}}, {model::OFFP, 39}, 39, 30);
            case_manual(b, 12);
            check(b.loop->fires_p() == 0 && b.loop->fires_n() == 0, "no compensator fire in the loop");
            std::vector<long> armed_moves = offset_moves_armed(b, 1);
            check(armed_moves.empty(), "offset codes never move while armed", edge_list(armed_moves));
        }
    }

    case_offset_untrimmed();

    // Neighbours, with a step of 7 % from band 125 to 126. With the target 5.1 % above band 125 the
    // search always reads 65 or more for band 126 and ends on 125, and the neighbour is nearer.
    const double unit = 0.15e-15, fastest = 2.0e-15;
    case_band("neighbour_above", make_params(unit, fastest, drive_for(unit, fastest, 125, 1.051, 16)), 16, 126, false);
    case_band("neighbour_kept", make_params(unit, fastest, drive_for(unit, fastest, 125, 1.012, 16)), 16, 125, false);

    // Targets on the MSB's boundary, between bands 63 and 64 (1.3 % apart), where a count can go
    // either way. Either band is right as long as the loop locks inside the window.
    for (double share : {0.25, 0.5, 0.75})
        case_band("boundary_" + text(long(share * 100)),
                  make_params(unit, fastest, drive_for(unit, fastest, 63, 1.0 + share * 0.0130, 12)), 12, 63, false, 64);

    // end bands, reached only away from mid-window
    case_band("end_fast", make_params(unit, fastest, drive_for(unit, fastest, 127, 1.02, 16)), 16, 127, true);
    case_band("end_slow", make_params(unit, fastest, drive_for(unit, fastest, 0, 1.0 / 1.03, 8)), 8, 0, true);

    // out of reach: 3 % past the fastest band at 0.45 V, 3 % under the slowest at 0.20 V
    double top = 1.0 + 0.35 * (0.45 - 0.325), bottom = 1.0 + 0.35 * (0.20 - 0.325);
    case_unreachable("unreachable_fast", make_params(unit, fastest, drive_for(unit, fastest, 127, 1.03 * top, 16)), 16);
    case_unreachable("unreachable_slow", make_params(unit, fastest, drive_for(unit, fastest, 0, bottom / 1.03, 8)), 8);
}

}  // namespace

int main()
{
    try {
        run();
    } catch (const std::exception& error) {
        std::fprintf(stderr, "logic bench stopped: %s\n", error.what());
        return 1;
    }
    if (cold_start_us < 0) {
        std::fprintf(stderr, "logic bench: the nominal cold start never locked\n");
        return 1;
    }
    std::printf("cold_start_us = %.3f\n", cold_start_us);
    if (clk_ok_us >= 0)
        std::printf("clk_ok_us = %.3f\n", clk_ok_us);
    std::printf("checks = %d\n", checks);
    std::printf("failures = %d\n", failures);
    std::printf("unreachable_missed = %d\n", unreachable_missed);
    return 0;
}
