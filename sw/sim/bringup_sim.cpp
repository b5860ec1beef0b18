// Bring-up on the loop model
#include "Vbringup_top.h"
#include "verilated.h"

#include "pll_bringup.h"
#include "pll_driver.h"

#include <sys/wait.h>
#include <unistd.h>

#include <cmath>
#include <cstdarg>
#include <cstdio>
#include <cstring>
#include <fstream>
#include <memory>
#include <sstream>
#include <string>
#include <vector>

namespace {

// An access waits at most this many reference periods for a falling edge, then fails as a
// bus bridge's time-out would
constexpr double BUS_WAIT_PERIODS = 4.0;

// No case runs past this model time
constexpr double CASE_END_S = 200e-6;   // eight locks of the process step

// A case's process exits with this code after it printed FAIL; any other non-zero code is a crash
constexpr int CASE_FAILED = 10;

constexpr unsigned HOLD_POLLS = 100;

// Source mismatch of the calibration case, and the model's source step a trim code (read from
// the parameter file)
constexpr double CALIBRATION_MISMATCH = 0.20;
double trim_step = 0.0;
constexpr unsigned WATCH_POLLS = 1000;

std::string format(const char *text, ...)
{
    char buffer[256];
    va_list args;
    va_start(args, text);
    vsnprintf(buffer, sizeof buffer, text, args);
    va_end(args);
    return buffer;
}

double from_bits(uint64_t bits)
{
    double value;
    std::memcpy(&value, &bits, sizeof value);
    return value;
}

class Simulation {
  public:
    Simulation(const std::string &case_name, const std::vector<std::string> &plusargs) : name(case_name)
    {
        std::vector<const char *> argv{"bringup_sim"};
        for (const std::string &arg : plusargs) argv.push_back(arg.c_str());
        context = std::make_unique<VerilatedContext>();
        context->commandArgs(static_cast<int>(argv.size()), argv.data());
        top = std::make_unique<Vbringup_top>(context.get(), "top");
        scale = std::pow(10.0, context->timeprecision());

        // Idle the bus as the model does
        top->reg_we = 0;
        top->reg_addr = PLL_STATUS;
        top->reg_wdata = 0;
        top->eval();
        observe();
    }

    ~Simulation() { top->final(); }

    double now() const { return static_cast<double>(context->time()) * scale; }
    double fref() const { return from_bits(top->fref_bits); }
    double f_now() const { return from_bits(top->f_now_bits); }
    Vbringup_top &pins() { return *top; }

    bool step()
    {
        if (context->gotFinish() || !top->eventsPending() || now() > CASE_END_S) return false;
        context->time(top->nextTimeSlot());
        top->eval();
        observe();
        return true;
    }

    bool next_fall()
    {
        const double deadline = now() + BUS_WAIT_PERIODS / fref();
        while (step()) {
            if (fell) return true;
            if (now() > deadline) return false;
        }
        return false;
    }

    // Read: address on a falling edge, data from the combinational port
    int read(unsigned address, uint8_t *value)
    {
        accesses++;
        if (!next_fall()) return 1;
        top->reg_addr = address;
        top->reg_we = 0;
        top->eval();
        *value = top->reg_rdata;
        return 0;
    }

    // Write: strobe from one falling edge to the next, taken on the rising edge between
    int write(unsigned address, uint8_t value)
    {
        accesses++;
        if (!next_fall()) return 1;
        top->reg_addr = address;
        top->reg_wdata = value;
        top->reg_we = 1;
        top->eval();
        const bool taken = next_fall();
        top->reg_we = 0;
        top->reg_addr = PLL_STATUS;
        top->eval();
        return taken ? 0 : 1;
    }

    const std::string name;
    unsigned accesses = 0;
    unsigned lock_rises = 0;
    unsigned lock_falls = 0;
    unsigned ref_lost_rises = 0;
    unsigned lock_while_lost = 0;
    unsigned pre_low_while_lost = 0;
    double last_lock_rise = -1.0;

  private:
    void observe()
    {
        fell = previous_ref && !top->ref_clk;
        if (top->lock && !previous_lock) {
            lock_rises++;
            last_lock_rise = now();
        }
        if (!top->lock && previous_lock) lock_falls++;
        if (top->ref_lost && !previous_lost) ref_lost_rises++;
        if (top->ref_lost && top->lock) lock_while_lost++;
        if (top->ref_lost && !top->pre) pre_low_while_lost++;
        previous_ref = top->ref_clk;
        previous_lock = top->lock;
        previous_lost = top->ref_lost;
    }

    std::unique_ptr<VerilatedContext> context;
    std::unique_ptr<Vbringup_top> top;
    double scale = 1.0;
    bool fell = false;
    bool previous_ref = false;
    bool previous_lock = false;
    bool previous_lost = false;
};

int bus_read(void *context, unsigned address, uint8_t *value)
{
    return static_cast<Simulation *>(context)->read(address, value);
}

int bus_write(void *context, unsigned address, uint8_t value)
{
    return static_cast<Simulation *>(context)->write(address, value);
}

void note(void *context, const char *text)
{
    Simulation *sim = static_cast<Simulation *>(context);
    std::printf("%s: %8.3f us  %s\n", sim->name.c_str(), sim->now() * 1e6, text);
}

class Checks {
  public:
    explicit Checks(Simulation &simulation) : sim(simulation) {}

    void check(const char *what, bool ok, const std::string &detail)
    {
        std::printf("%s: check %s: %s (%s)\n", sim.name.c_str(), what, ok ? "pass" : "FAIL", detail.c_str());
        if (!ok) failed++;
    }

    // Check the pins and the model's own assertions
    void check_loop(unsigned n)
    {
        Vbringup_top &pins = sim.pins();
        const double target = n * sim.fref();
        check("lock and N on the pins", pins.lock && pins.ndiv == n,
              format("lock %u, ndiv %u", pins.lock, pins.ndiv));
        check("frequency N fref", std::fabs(sim.f_now() - target) < 0.005 * target,
              format("%.2f MHz for %.2f MHz", sim.f_now() * 1e-6, target * 1e-6));
        check("model assertions", pins.failures == 0, format("%d failed", pins.failures));
    }

    Simulation &sim;
    int failed = 0;
};

struct Case {
    const char *name;
    double src_mismatch;
    std::vector<std::string> plusargs;
    int (*run)(Simulation &, struct pll &);
};

void defaults(struct pll_bringup_settings &settings, Simulation &sim, unsigned n)
{
    pll_bringup_defaults(&settings);
    settings.n = n;
    settings.note = note;
    settings.note_context = &sim;
}

// Bring up, then hold lock for a while
int cold_start(Simulation &sim, struct pll &pll, unsigned n)
{
    Checks checks(sim);
    struct pll_bringup_settings settings;
    struct pll_bringup_report report;
    struct pll_wait wait;

    defaults(settings, sim, n);
    int result = pll_bringup(&pll, &settings, &report);
    checks.check("bring-up", result == PLL_OK, format("%s at step %s", pll_result_name(result), report.step));
    checks.check("STATUS lock and no fail bits",
                 (report.status & (PLL_STATUS_LOCK | PLL_STATUS_BAND_FAIL | PLL_STATUS_TRIM_FAIL | PLL_STATUS_ERROR))
                     == PLL_STATUS_LOCK,
                 format("status 0x%02x", report.status));
    checks.check("NDIV reads N", report.n == n, format("NDIV %u", report.n));

    result = pll_watch(&pll, HOLD_POLLS, &wait);
    checks.check("lock held", result == PLL_OK && sim.lock_falls == 0,
                 format("%s over %u polls, %u lock falls", pll_result_name(result), wait.polls, sim.lock_falls));
    checks.check("BAND and TRIM read as the pins", report.band == sim.pins().band && report.trim == sim.pins().trim,
                 format("band %u (pins %u), trim %u (pins %u)", report.band, sim.pins().band, report.trim,
                        sim.pins().trim));
    checks.check_loop(n);
    return checks.failed;
}

int cold_n10(Simulation &sim, struct pll &pll) { return cold_start(sim, pll, 10); }
int cold_n13(Simulation &sim, struct pll &pll) { return cold_start(sim, pll, 13); }
int cold_n16(Simulation &sim, struct pll &pll) { return cold_start(sim, pll, 16); }

// Lock at 13, then ask for 9, 17 and 300
int n_out_of_range(Simulation &sim, struct pll &pll)
{
    Checks checks(sim);
    struct pll_bringup_settings settings;
    struct pll_bringup_report report;
    struct pll_wait wait;
    uint8_t ctrl_before = 0;
    uint8_t ctrl_after = 0;

    defaults(settings, sim, 13);
    int result = pll_bringup(&pll, &settings, &report);
    checks.check("bring-up", result == PLL_OK, format("%s at step %s", pll_result_name(result), report.step));
    pll_read(&pll, PLL_CTRL, &ctrl_before);
    const unsigned band = sim.pins().band;
    const unsigned trim = sim.pins().trim;

    for (unsigned n : {9u, 17u}) {
        uint8_t status = 0;
        uint8_t ndiv = 0;
        result = pll_set_n(&pll, n);
        pll_read_status(&pll, &status);
        pll_read_n(&pll, &ndiv);
        note(&sim, format("N = %u: %s, status 0x%02x, NDIV %u", n, pll_result_name(result), status, ndiv).c_str());
        checks.check("refused with the error bit", result == PLL_ERROR_RANGE && (status & PLL_STATUS_ERROR),
                     format("N = %u: %s, status 0x%02x", n, pll_result_name(result), status));
        checks.check("NDIV unchanged", ndiv == 13 && sim.pins().ndiv == 13,
                     format("NDIV %u, ndiv pins %u", ndiv, sim.pins().ndiv));

        result = pll_clear_sticky(&pll, PLL_STATUS_ERROR, &status);
        checks.check("error bit cleared", result == PLL_OK && !(status & PLL_STATUS_ERROR),
                     format("%s, status 0x%02x", pll_result_name(result), status));
    }

    const unsigned accesses = sim.accesses;
    result = pll_set_n(&pll, 300);
    checks.check("300 refused without an access", result == PLL_ERROR_RANGE && sim.accesses == accesses,
                 format("%s, %u accesses", pll_result_name(result), sim.accesses - accesses));

    result = pll_watch(&pll, HOLD_POLLS, &wait);
    pll_read(&pll, PLL_CTRL, &ctrl_after);
    checks.check("lock held", result == PLL_OK && sim.lock_falls == 0,
                 format("%s over %u polls, %u lock falls", pll_result_name(result), wait.polls, sim.lock_falls));
    checks.check("CTRL, band and trim unchanged",
                 ctrl_after == ctrl_before && sim.pins().band == band && sim.pins().trim == trim,
                 format("CTRL 0x%02x -> 0x%02x, band %u -> %u, trim %u -> %u", ctrl_before, ctrl_after, band,
                        sim.pins().band, trim, sim.pins().trim));
    checks.check_loop(13);
    return checks.failed;
}

// The reference stops from 16 us to 18 us
constexpr double REF_STOP_S = 16e-6;
constexpr double REF_BACK_S = 18e-6;

int ref_loss(Simulation &sim, struct pll &pll)
{
    Checks checks(sim);
    struct pll_bringup_settings settings;
    struct pll_bringup_report report;
    uint8_t status = 0;

    defaults(settings, sim, 13);
    int result = pll_bringup(&pll, &settings, &report);
    checks.check("locked before the reference stops", result == PLL_OK && sim.now() < REF_STOP_S,
                 format("%s at %.3f us", pll_result_name(result), sim.now() * 1e6));

    result = pll_supervise(&pll, &settings, WATCH_POLLS, &report);
    checks.check("loss seen", report.loss != PLL_OK, format("watch: %s after %u polls", pll_result_name(report.loss),
                                                           report.watch_polls));
    checks.check("loss and reference-lost bits found and cleared",
                 report.cleared == (PLL_STATUS_LOCK_LOST | PLL_STATUS_REF_LOST), format("cleared 0x%02x", report.cleared));
    checks.check("recovered", result == PLL_OK, format("%s at step %s after %u polls", pll_result_name(result),
                                                       report.step, report.recovery_polls));
    checks.check("watchdog on the pins", sim.ref_lost_rises == 1 && sim.lock_while_lost == 0 && sim.pre_low_while_lost == 0,
                 format("ref_lost rose %u times, %u steps locked and %u with pre low while lost", sim.ref_lost_rises,
                        sim.lock_while_lost, sim.pre_low_while_lost));
    checks.check("lock rose again after the return", sim.last_lock_rise > REF_BACK_S,
                 format("last rise %.3f us", sim.last_lock_rise * 1e6));

    pll_read_status(&pll, &status);
    checks.check("STATUS lock, sticky bits clear",
                 (status & (PLL_STATUS_LOCK | PLL_STATUS_STICKY)) == PLL_STATUS_LOCK, format("status 0x%02x", status));
    checks.check_loop(13);
    return checks.failed;
}

// Production test on the model: the band sum of N = 10 to 16 and its code, which a later
// bring-up loads and keeps (tests/test_bringup.py checks the sum against the search's mirror)

int process_step(Simulation &sim, struct pll &pll)
{
    Checks checks(sim);
    struct pll_bringup_settings settings;
    struct pll_process_report step;
    struct pll_bringup_report report;
    uint8_t code = 0xFF;

    defaults(settings, sim, 13);
    int result = pll_process_step(&pll, &settings, &step);
    checks.check("process step", result == PLL_OK, format("%s at N = %u", pll_result_name(result), step.n));
    unsigned total = 0;
    for (uint8_t band : step.bands) total += band;
    checks.check("code of the band sum", step.sum == total && step.code == pll_icpscale_for_band_sum(total),
                 format("sum %u of bands %u, code %u", step.sum, total, step.code));
    pll_read_icpscale(&pll, &code);
    checks.check("ICPSCALE reads the code", code == step.code, format("ICPSCALE %u", code));

    settings.set_icpscale = 1;
    settings.icpscale = step.code;
    result = pll_bringup(&pll, &settings, &report);
    pll_read_icpscale(&pll, &code);
    checks.check("bring-up with the stored code", result == PLL_OK && code == step.code,
                 format("%s at step %s, ICPSCALE %u", pll_result_name(result), report.step, code));
    checks.check("codes out of range refused",
                 pll_set_icpscale(&pll, 16) == PLL_ERROR_RANGE && pll_icpscale_for_band_sum(106) == PLL_ICPSCALE_ERROR,
                 "ICPSCALE 16, band sum 106");
    checks.check_loop(13);
    return checks.failed;
}

// Bring the loop up at N = 13 with the trim from a preset code
int calibrate(Simulation &sim, struct pll &pll, uint8_t trim_preset, struct pll_bringup_report &report)
{
    struct pll_bringup_settings settings;

    defaults(settings, sim, 13);
    settings.calibrate = 1;
    settings.trim_preset = trim_preset;
    return pll_bringup(&pll, &settings, &report);
}

// Source 20 % strong: the trim searches down to its null near code 3 and reports cal done
int calibration(Simulation &sim, struct pll &pll)
{
    Checks checks(sim);
    struct pll_bringup_report report;
    struct pll_wait wait;

    int result = calibrate(sim, pll, 16, report);
    checks.check("bring-up with the trim", result == PLL_OK,
                 format("%s at step %s after %u calibration polls", pll_result_name(result), report.step,
                        report.calibration_polls));
    checks.check("STATUS lock and cal done, no trim fail",
                 (report.status & (PLL_STATUS_LOCK | PLL_STATUS_TRIM_FAIL | PLL_STATUS_CAL_DONE))
                     == (PLL_STATUS_LOCK | PLL_STATUS_CAL_DONE),
                 format("status 0x%02x", report.status));
    const double null_code = 16.0 - CALIBRATION_MISMATCH / trim_step;
    checks.check("TRIM within one code of the null", std::fabs(report.trim - null_code) <= 1.0
                     && sim.pins().trim == report.trim,
                 format("TRIM %u, trim pins %u, null at %.2f", report.trim, sim.pins().trim, null_code));

    result = pll_watch(&pll, HOLD_POLLS, &wait);
    checks.check("lock held", result == PLL_OK, format("%s over %u polls", pll_result_name(result), wait.polls));
    checks.check_loop(13);
    return checks.failed;
}

// Source 40 % weak with the trim preset at its top code: the null lies beyond code 31
int calibration_fail(Simulation &sim, struct pll &pll)
{
    Checks checks(sim);
    struct pll_bringup_report report;
    struct pll_wait wait;

    int result = calibrate(sim, pll, 31, report);
    checks.check("trim fail reported", result == PLL_ERROR_TRIM && std::strcmp(report.step, "calibration") == 0,
                 format("%s at step %s", pll_result_name(result), report.step));
    checks.check("STATUS lock and trim fail, no cal done",
                 (report.status & (PLL_STATUS_LOCK | PLL_STATUS_TRIM_FAIL | PLL_STATUS_CAL_DONE))
                     == (PLL_STATUS_LOCK | PLL_STATUS_TRIM_FAIL),
                 format("status 0x%02x", report.status));
    checks.check("TRIM at its end stop", report.trim == 31 && sim.pins().trim == 31,
                 format("TRIM %u, trim pins %u", report.trim, sim.pins().trim));

    result = pll_watch(&pll, HOLD_POLLS, &wait);
    checks.check("lock held", result == PLL_OK, format("%s over %u polls", pll_result_name(result), wait.polls));
    checks.check_loop(13);
    return checks.failed;
}

const std::vector<Case> CASES = {
    {"cold_n10", 0.0, {}, cold_n10},
    {"cold_n13", 0.0, {}, cold_n13},
    {"cold_n16", 0.0, {}, cold_n16},
    {"n_out_of_range", 0.0, {}, n_out_of_range},
    {"ref_loss", 0.0, {format("+ref_stop_at=%g", REF_STOP_S), format("+ref_back_at=%g", REF_BACK_S)}, ref_loss},
    {"calibration", CALIBRATION_MISMATCH, {}, calibration},
    {"calibration_fail", -0.40, {}, calibration_fail},
    {"process_step", 0.0, {}, process_step},
};

// Copy the parameter file with the case's pump mismatch
bool write_params(const std::string &from, const std::string &to, double src_mismatch)
{
    std::ifstream in(from);
    if (!in) {
        std::printf("bringup: cannot read %s\n", from.c_str());
        return false;
    }
    std::ofstream out(to);
    std::string line;
    bool found = false;
    while (std::getline(in, line)) {
        std::istringstream words(line);
        std::string key;
        words >> key;
        if (key == "src_mismatch") {
            out << "src_mismatch " << src_mismatch << "\n";
            found = true;
        } else {
            if (key == "trim_step") words >> trim_step;
            out << line << "\n";
        }
    }
    if (!found) std::printf("bringup: no src_mismatch in %s\n", from.c_str());
    if (!(trim_step > 0.0)) std::printf("bringup: no trim_step in %s\n", from.c_str());
    return found && trim_step > 0.0 && out.good();
}

// Straps: everything off, so nothing runs until the driver starts the loop
int run_case(const Case &bench, const std::string &params, const std::string &bands)
{
    std::vector<std::string> plusargs = {"+params=" + params, "+bands=" + bands, "+n=13", "+cfg_mode=0",
                                         format("+tstop=%g", CASE_END_S)};
    plusargs.insert(plusargs.end(), bench.plusargs.begin(), bench.plusargs.end());
    std::printf("%s: parameters %s\n", bench.name, params.c_str());

    Simulation sim(bench.name, plusargs);
    struct pll pll;
    pll_init(&pll, bus_read, bus_write, &sim);
    const int failed = bench.run(sim, pll);
    std::printf("%s: %u register accesses, %.3f us of model time\n", bench.name, sim.accesses, sim.now() * 1e6);
    std::printf("%s: %s\n", bench.name, failed == 0 ? "PASS" : "FAIL");
    return failed == 0 ? 0 : CASE_FAILED;
}

void usage()
{
    std::printf("usage: bringup_sim --params FILE --bands FILE --folder DIR [CASE ...]\n");
}

}  // namespace

int main(int argc, char **argv)
{
    std::string params;
    std::string bands;
    std::string folder;
    std::vector<std::string> chosen;

    std::setvbuf(stdout, nullptr, _IOLBF, 0);
    for (int k = 1; k < argc; k++) {
        const std::string arg = argv[k];
        if ((arg == "--params" || arg == "--bands" || arg == "--folder") && k + 1 < argc) {
            (arg == "--params" ? params : arg == "--bands" ? bands : folder) = argv[++k];
        } else if (!arg.empty() && arg[0] != '-') {
            chosen.push_back(arg);
        } else {
            usage();
            return 2;
        }
    }
    if (params.empty() || bands.empty() || folder.empty()) {
        usage();
        return 2;
    }

    // Pick the cases
    std::vector<const Case *> cases;
    for (const Case &bench : CASES)
        for (const std::string &name : chosen)
            if (name == bench.name) cases.push_back(&bench);
    if (chosen.empty())
        for (const Case &bench : CASES) cases.push_back(&bench);
    if (cases.size() != (chosen.empty() ? CASES.size() : chosen.size())) {
        std::printf("bringup: unknown case among those asked for\n");
        return 2;
    }
    std::string names;
    for (const Case *bench : cases) names += std::string(" ") + bench->name;
    std::printf("bringup: cases%s\n", names.c_str());

    // Run each case in its own process, so a model that stops with $fatal fails only its case
    int failures = 0;
    for (const Case *bench : cases) {
        const std::string case_params = folder + "/" + bench->name + ".params";
        if (!write_params(params, case_params, bench->src_mismatch)) {
            std::printf("%s: FAIL (no parameter file)\n", bench->name);
            failures++;
            continue;
        }
        std::fflush(stdout);
        const pid_t child = fork();
        if (child < 0) {
            std::printf("%s: FAIL (fork failed)\n", bench->name);
            failures++;
            continue;
        }
        if (child == 0) {
            const int code = run_case(*bench, case_params, bands);
            std::fflush(stdout);
            _exit(code);
        }
        int status = 0;
        waitpid(child, &status, 0);
        if (WIFEXITED(status) && WEXITSTATUS(status) == 0) continue;
        failures++;
        if (!WIFEXITED(status) || WEXITSTATUS(status) != CASE_FAILED)
            std::printf("%s: FAIL (ended abnormally, %s %d)\n", bench->name,
                        WIFSIGNALED(status) ? "signal" : "exit code",
                        WIFSIGNALED(status) ? WTERMSIG(status) : WEXITSTATUS(status));
    }
    std::printf("bringup: cases = %zu, failures = %d\n", cases.size(), failures);
    return failures == 0 ? 0 : 1;
}
