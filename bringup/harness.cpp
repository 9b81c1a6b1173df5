#include "Vtamsel_bringup.h"
#include "Vtamsel_bringup__Dpi.h"
#include "verilated.h"

#include "tamsel.h"

#include <cmath>
#include <cstdarg>
#include <cstdio>
#include <ctime>
#include <memory>
#include <stdexcept>
#include <string>
#include <vector>

namespace {

// LIMITS
constexpr uint32_t POLL_LIMIT = 1000;         // 38.4 us at 3 clk a poll, about twice lock_time
constexpr double LOCK_TIME_US = 20.0;         // Tamsel specification, lock_time
constexpr double HOLD_US = 2.0;               // lock held this long after wait_lock
constexpr int SEARCH_TARGET = 128;
constexpr int NO_BAND_MARGIN = 5;
constexpr uint64_t SLOTS_PER_EDGE_MAX = 10000;

struct Stall : std::runtime_error {
    using std::runtime_error::runtime_error;
};

class Harness;
Harness* current = nullptr;

// Verilated top, stepped slot by slot, with the driver's hooks as APB3 transfers on clk
class Harness {
  public:
    explicit Harness(const std::vector<std::string>& plusargs) : ctx(new VerilatedContext) {
        std::vector<const char*> argv{"harness"};
        for (const auto& a : plusargs) argv.push_back(a.c_str());
        ctx->commandArgs(static_cast<int>(argv.size()), argv.data());
        top.reset(new Vtamsel_bringup{ctx.get(), "top"});
        per_ns = std::pow(10.0, -9 - ctx->timeprecision());
        current = this;
    }

    ~Harness() {
        top->final();
        current = nullptr;
    }

    // reset held for 3 clk, released 1 ns after the third rising edge
    void reset() {
        top->rst_n = 0;
        top->psel = 0;
        top->penable = 0;
        top->pwrite = 0;
        top->paddr = 0;
        top->pwdata = 0;
        eval();
        for (int i = 0; i < 3; i++) clk_rise();
        until(ctx->time() + ticks(1.0));
        top->rst_n = 1;
        eval();
        if (set < 0) throw Stall("the analog's set was never reported");
    }

    uint32_t read(uint32_t offset) {
        reads++;
        return bus_absent ? 0xFFFFFFFFu : apb(false, offset, 0);
    }

    void write(uint32_t offset, uint32_t value) {
        writes++;
        if (!bus_absent) apb(true, offset, value);
    }

    void run_us(double us) { until(ctx->time() + ticks(us * 1000.0)); }
    double since_restart_us(uint64_t t) const { return (double)(t - t_restart) / per_ns / 1000.0; }
    uint64_t now() const { return ctx->time(); }
    double now_us() const { return (double)ctx->time() / per_ns / 1000.0; }

    // ANALOG, as the SV top reports it
    int set = -1;
    int n_sets = 0;
    std::string set_name;

    // BUS
    bool bus_absent = false;
    unsigned reads = 0, writes = 0, apb_errors = 0;
    uint64_t t_restart = 0, t_locked = 0;
    bool restarted = false, lock_seen = false;

  private:
    uint64_t ticks(double ns) const { return (uint64_t)std::llround(ns * per_ns); }

    void eval() {
        top->eval();
        if (top->locked && !locked_prev && restarted && !lock_seen) {
            lock_seen = true;
            t_locked = ctx->time();
        }
        locked_prev = top->locked;
    }

    void step() {
        if (ctx->gotFinish() || !top->eventsPending()) throw Stall("no events left to simulate");
        ctx->time(top->nextTimeSlot());
        eval();
    }

    // every slot up to t, then t itself
    void until(uint64_t t) {
        while (top->eventsPending() && top->nextTimeSlot() <= t) step();
        if (ctx->time() < t) {
            ctx->time(t);
            eval();
        }
    }

    void clk_rise() {
        bool prev = top->clk;
        for (uint64_t n = 0; n < SLOTS_PER_EDGE_MAX; n++) {
            step();
            if (!prev && top->clk) return;
            prev = top->clk;
        }
        throw Stall("clk stopped");
    }

    // setup, access, and the edge that ends the transfer; inputs move 1 ns after an edge
    uint32_t apb(bool is_write, uint32_t offset, uint32_t wdata) {
        if (offset > 0x1Fu) throw Stall("APB offset outside paddr[4:0]");
        clk_rise();
        until(ctx->time() + ticks(1.0));
        top->psel = 1;
        top->penable = 0;
        top->pwrite = is_write;
        top->paddr = offset;
        top->pwdata = wdata;
        eval();

        clk_rise();
        until(ctx->time() + ticks(1.0));
        top->penable = 1;
        eval();
        uint32_t rdata = top->prdata;
        if (!top->pready || top->pslverr) apb_errors++;

        clk_rise();
        if (is_write && offset == TAMSEL_CTRL && (wdata & TAMSEL_CTRL_RESTART)) {
            t_restart = ctx->time();
            restarted = true;
            lock_seen = false;
        }
        until(ctx->time() + ticks(1.0));
        top->psel = 0;
        top->penable = 0;
        top->pwrite = 0;
        eval();
        return rdata;
    }

    std::unique_ptr<VerilatedContext> ctx;
    std::unique_ptr<Vtamsel_bringup> top;
    double per_ns = 0.0;
    bool locked_prev = false;
};

// CASES
enum class Kind { lock, override, no_band, mode_fail, polls, gain_reversed, disabled, no_block, arguments };

struct Case {
    std::string name;
    Kind kind;
    std::vector<std::string> plusargs;
    int set;
    int expect_band;                   // no band: the band left applied
};

struct Checks {
    std::vector<std::string> misses;
    void expect(bool ok, const std::string& what) {
        if (!ok) misses.push_back(what);
    }
};

std::string fmt(const char* format, ...) __attribute__((format(printf, 1, 2)));
std::string fmt(const char* format, ...) {
    char buf[512];
    va_list ap;
    va_start(ap, format);
    std::vsnprintf(buf, sizeof buf, format, ap);
    va_end(ap);
    return buf;
}

std::string flags(const struct tamsel_status& s) {
    return fmt("locked %d lost_lock %d no_band %d mode_fail %d trim_fail %d busy %d state %u (%s) presets %u",
               s.locked, s.lost_lock, s.no_band, s.mode_fail, s.trim_fail, s.busy, s.state,
               tamsel_state_name(s.state), s.presets);
}

int lock_band = -1, lock_pump = -1;            // from the first lock case, for the override case
double simulated_us = 0.0;

bool run_case(const Case& c) {
    Checks k;
    std::string figures;
    std::vector<std::string> args = c.plusargs;
    args.push_back(fmt("+set=%d", c.set));
    Harness h(args);
    struct tamsel dev = {reinterpret_cast<uintptr_t>(&h), 0};
    struct tamsel_status st{}, after{};
    uint32_t polls = 0;
    int rc = TAMSEL_OK;
    std::string label = c.name;

    try {
        h.reset();
        label = fmt("%s (%s)", c.name.c_str(), h.set_name.c_str());

        switch (c.kind) {
        case Kind::arguments: {
            tamsel_config bad_band{16, -1}, bad_pump{-1, 8};
            k.expect(tamsel_init(nullptr, nullptr) == TAMSEL_ERR_ARG, "init without a device");
            k.expect(tamsel_init(&dev, &bad_band) == TAMSEL_ERR_ARG, "init with band override 16");
            k.expect(tamsel_init(&dev, &bad_pump) == TAMSEL_ERR_ARG, "init with pump override 8");
            k.expect(tamsel_wait_lock(&dev, 0, &polls) == TAMSEL_ERR_ARG && polls == 0, "wait_lock with 0 polls");
            k.expect(tamsel_status(&dev, nullptr) == TAMSEL_ERR_ARG, "status without a struct");
            k.expect(h.reads == 0 && h.writes == 0, fmt("%u reads, %u writes on bad arguments", h.reads, h.writes));
            figures = "every bad argument refused before any register access";
            break;
        }

        case Kind::no_block: {
            h.bus_absent = true;
            rc = tamsel_init(&dev, nullptr);
            k.expect(rc == TAMSEL_ERR_ID, fmt("init returned %s", tamsel_strerror(rc)));
            k.expect(h.writes == 0, fmt("%u writes to an unidentified block", h.writes));
            figures = fmt("init: %s (ID read 0x%08X), %u writes", tamsel_strerror(rc), dev.id, h.writes);
            break;
        }

        default: {
            tamsel_config cfg{-1, -1};
            if (c.kind == Kind::override) {
                k.expect(lock_band >= 0, "no band and pump from a lock case to override with");
                cfg = {lock_band < 0 ? 8 : lock_band, lock_pump < 0 ? 4 : lock_pump};
            }
            rc = tamsel_init(&dev, &cfg);
            k.expect(rc == TAMSEL_OK, fmt("init returned %s", tamsel_strerror(rc)));
            k.expect(dev.id == TAMSEL_ID_VALUE, fmt("ID 0x%08X", dev.id));
            if (c.kind == Kind::disabled) tamsel_reg_write(dev.base, TAMSEL_CTRL, 0);

            rc = tamsel_wait_lock(&dev, POLL_LIMIT, &polls);
            double wait_us = h.since_restart_us(h.now());
            tamsel_status(&dev, &st);
            std::string took = fmt("wait_lock: %s after %u polls (%.2f us)", tamsel_strerror(rc), polls, wait_us);

            switch (c.kind) {
            case Kind::lock:
            case Kind::override: {
                double lock_us = h.lock_seen ? h.since_restart_us(h.t_locked) : -1.0;
                k.expect(rc == TAMSEL_OK, took);
                k.expect(st.locked && !st.busy && !st.no_band && !st.mode_fail && !st.trim_fail &&
                             st.state == TAMSEL_STATE_LOCKED && st.presets == 1,
                         flags(st));
                k.expect(h.lock_seen && lock_us <= LOCK_TIME_US, fmt("locked %.2f us after the restart", lock_us));
                if (c.kind == Kind::lock) {
                    k.expect(std::abs((int)st.search_count - SEARCH_TARGET) <= NO_BAND_MARGIN,
                             fmt("search count %u", st.search_count));
                    k.expect(st.trim_d > 0, fmt("trim difference %d", st.trim_d));
                    if (lock_band < 0 && rc == TAMSEL_OK) {
                        lock_band = (int)st.band;
                        lock_pump = (int)st.pump;
                    }
                } else {
                    k.expect((int)st.band == cfg.band_override && (int)st.pump == cfg.pump_override,
                             fmt("band %u pump %u against the overrides %d and %d", st.band, st.pump,
                                 cfg.band_override, cfg.pump_override));
                    k.expect(st.search_count == 0 && st.trim_d == 0,
                             fmt("search count %u, trim d %d without a search or trim", st.search_count, st.trim_d));
                }
                h.run_us(HOLD_US);
                tamsel_status(&dev, &after);
                k.expect(after.locked && !after.lost_lock, fmt("%.1f us later: %s", HOLD_US, flags(after).c_str()));
                figures = fmt("%s; band %u, pump %u, search count %u, trim d %d, locked %.2f us after the restart",
                              took.c_str(), st.band, st.pump, st.search_count, st.trim_d, lock_us);
                break;
            }

            case Kind::no_band:
                k.expect(rc == TAMSEL_ERR_NO_BAND, took);
                k.expect(st.no_band && !st.locked && !st.busy && !st.mode_fail &&
                             st.state == TAMSEL_STATE_NO_BAND,
                         flags(st));
                k.expect((int)st.band == c.expect_band, fmt("band %u, expected %d", st.band, c.expect_band));
                k.expect(std::abs((int)st.search_count - SEARCH_TARGET) > NO_BAND_MARGIN,
                         fmt("search count %u within the margin", st.search_count));
                figures = fmt("%s; STATUS.no_band %d, state %s, band %u, search count %u", took.c_str(),
                              st.no_band, tamsel_state_name(st.state), st.band, st.search_count);
                break;

            case Kind::mode_fail:
                k.expect(rc == TAMSEL_ERR_MODE_FAIL, took);
                k.expect(st.mode_fail && !st.locked && !st.busy && !st.no_band &&
                             st.state == TAMSEL_STATE_MODE_FAIL && st.presets == 3,
                         flags(st));
                figures = fmt("%s; STATUS.mode_fail %d, state %s, presets %u", took.c_str(), st.mode_fail,
                              tamsel_state_name(st.state), st.presets);
                break;

            case Kind::polls:
            case Kind::gain_reversed: {
#ifdef TAMSEL_STATUS_TRIM_FAIL
                // a trim difference below the codes' floor stops the sequence
                bool trim_stops = c.kind == Kind::gain_reversed;
#else
                bool trim_stops = false;
#endif
                if (trim_stops) {
                    k.expect(rc == TAMSEL_ERR_TRIM_FAIL, took);
                    k.expect(st.trim_fail && !st.locked && !st.busy, flags(st));
                } else {
                    k.expect(rc == TAMSEL_ERR_POLLS && polls == POLL_LIMIT, took);
                    k.expect(!st.locked && st.busy && !st.no_band && !st.mode_fail &&
                                 st.state == TAMSEL_STATE_ACQUIRE,
                             flags(st));
                }
                if (c.kind == Kind::gain_reversed)
                    k.expect(st.trim_d < 0, fmt("trim difference %d with the gain reversed", st.trim_d));
                figures = fmt("%s; locked %d, busy %d, state %s, band %u, pump %u, trim d %d, V_CTRL flags hi %d lo %d",
                              took.c_str(), st.locked, st.busy, tamsel_state_name(st.state), st.band, st.pump,
                              st.trim_d, st.vc_hi, st.vc_lo);
                break;
            }

            case Kind::disabled:
                k.expect(rc == TAMSEL_ERR_STOPPED && polls == 1, took);
                k.expect(!st.locked && !st.busy && st.state == TAMSEL_STATE_OFF, flags(st));
                figures = fmt("%s; busy %d, state %s", took.c_str(), st.busy, tamsel_state_name(st.state));
                break;

            default:
                k.expect(false, "unknown case kind");
            }
        }
        }
        k.expect(h.apb_errors == 0, fmt("%u APB transfers with pslverr or without pready", h.apb_errors));
    } catch (const Stall& e) {
        k.expect(false, fmt("simulation stalled at %.3f us: %s", h.now_us(), e.what()));
    }
    simulated_us += h.now_us();

    bool pass = k.misses.empty();
    std::printf("case %s: %s: %s", label.c_str(), pass ? "pass" : "FAIL", figures.c_str());
    for (const auto& m : k.misses) std::printf(" | miss: %s", m.c_str());
    std::printf("\n");
    std::fflush(stdout);
    return pass;
}

}  // namespace

// HOOKS
extern "C" uint32_t tamsel_reg_read(uintptr_t base, uint32_t offset) {
    return reinterpret_cast<Harness*>(base)->read(offset);
}

extern "C" void tamsel_reg_write(uintptr_t base, uint32_t offset, uint32_t value) {
    reinterpret_cast<Harness*>(base)->write(offset, value);
}

// DPI: the SV top reports the analog's set once its knobs are in
void harness_analog(int set, int n_sets, const char* name) {
    if (!current) return;
    current->set = set;
    current->n_sets = n_sets;
    current->set_name = name;
}

int main() {
    std::clock_t cpu0 = std::clock();
    int passed = 0, failed = 0;
    auto run = [&](const Case& c) { (run_case(c) ? passed : failed)++; };

    std::printf("bringup: C driver (bringup/tamsel.c) against tamsel_ctrl and the behavioural analog, "
                "%u polls at most\n", POLL_LIMIT);

    // lock at each of the analog's sets; the count comes from the first
    int n_sets = 0;
    {
        Harness probe({"+set=0"});
        try {
            probe.reset();
            n_sets = probe.n_sets;
        } catch (const Stall& e) {
            std::printf("bringup: the analog's sets could not be read: %s\n", e.what());
            return 1;
        }
    }
    for (int s = 0; s < n_sets; s++) run({fmt("lock_set%d", s), Kind::lock, {}, s, -1});
    run({"band_and_pump_override", Kind::override, {}, 0, -1});

    // no band: every band too slow, every band too fast
    run({"no_band_slow", Kind::no_band, {"+top_band_ghz=2.0"}, 0, 15});
    run({"no_band_fast", Kind::no_band, {"+bottom_band_ghz=3.0"}, 0, 0});

    // every preset in one wrong mode
    for (int m : {-1, 0, 1, 2}) run({fmt("mode_fail_mode%+d", m), Kind::mode_fail, {fmt("+preset_mode=%d", m)}, 0, -1});

    // never meets the lock rule
    run({"never_locks_perr_stuck", Kind::polls, {"+perr_stuck"}, 0, -1});
    run({"never_locks_gain_reversed", Kind::gain_reversed, {"+kvco_scale=-1.0"}, 0, -1});

    // stops without a flag the driver decodes; no block on the bus; bad arguments
    run({"disabled_after_init", Kind::disabled, {}, 0, -1});
    run({"no_block", Kind::no_block, {}, 0, -1});
    run({"bad_arguments", Kind::arguments, {}, 0, -1});

    double cpu_s = (double)(std::clock() - cpu0) / CLOCKS_PER_SEC;
    std::printf("bringup: %d cases, %.1f us simulated, %.1f s of processor time\n", passed + failed,
                simulated_us, cpu_s);
    std::printf("bringup_end\n");
    std::printf("bringup: %d passed, %d failed\n", passed, failed);
    return failed == 0 ? 0 : 1;
}
