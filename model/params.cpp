// Parameter file reader for the lane model
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <map>
#include <sstream>
#include <stdexcept>

#include "lane_model.h"

namespace lugvane {

namespace {

[[noreturn]] void fail(const std::string& path, int line_number, const std::string& line,
                       const std::string& message) {
    std::ostringstream text;
    text << path;
    if (line_number > 0) text << ":" << line_number;
    text << ": " << message;
    if (!line.empty()) text << ": '" << line << "'";
    throw std::runtime_error(text.str());
}

std::string trim(const std::string& text) {
    const auto first = text.find_first_not_of(" \t\r");
    if (first == std::string::npos) return "";
    const auto last = text.find_last_not_of(" \t\r");
    return text.substr(first, last - first + 1);
}

bool parse_number(const std::string& word, double& value) {
    if (word.empty()) return false;
    const char* begin = word.c_str();
    char* end = nullptr;
    errno = 0;
    value = std::strtod(begin, &end);
    return errno == 0 && end == begin + word.size() && std::isfinite(value);
}

// codes must rise and each list needs a value for every code
void check_table(const std::string& path, const std::string& codes_name,
                 const std::vector<double>& codes, const std::string& values_name,
                 const std::vector<double>& values) {
    if (codes.size() != values.size())
        fail(path, 0, "", codes_name + " has " + std::to_string(codes.size()) + " entries but " +
                              values_name + " has " + std::to_string(values.size()));
    for (std::size_t i = 1; i < codes.size(); ++i)
        if (!(codes[i] > codes[i - 1])) fail(path, 0, "", codes_name + " must rise");
}

}  // namespace

Params read_params(const std::string& path) {
    std::ifstream file(path);
    if (!file) throw std::runtime_error(path + ": can't open parameter file");

    Params params;
    using Words = std::vector<std::string>;
    using Setter = std::function<bool(const Words&)>;

    auto scalar = [](double& target) -> Setter {
        return [&target](const Words& words) {
            return words.size() == 1 && parse_number(words[0], target);
        };
    };
    auto positive = [](double& target) -> Setter {
        return [&target](const Words& words) {
            return words.size() == 1 && parse_number(words[0], target) && target > 0;
        };
    };
    auto list = [](std::vector<double>& target) -> Setter {
        return [&target](const Words& words) {
            target.clear();
            for (const auto& word : words) {
                double value = 0;
                if (!parse_number(word, value)) return false;
                target.push_back(value);
            }
            return !target.empty();
        };
    };

    const std::map<std::string, Setter> keys = {
        {"corner", [&params](const Words& words) {
             if (words.size() != 1) return false;
             params.corner = words[0];
             return true;
         }},
        {"vdd_v", positive(params.vdd_v)},
        {"rscale", positive(params.rscale)},
        {"cscale", positive(params.cscale)},
        {"line_length_m", positive(params.line_length_m)},
        {"line_permittivity", positive(params.line_permittivity)},
        {"line_loss_tangent", scalar(params.line_loss_tangent)},
        {"line_impedance_ohm", positive(params.line_impedance_ohm)},
        {"line_dc_resistance_ohm", scalar(params.line_dc_resistance_ohm)},
        {"line_skin_ohm_rootghz", scalar(params.line_skin_ohm_rootghz)},
        {"pad_cap_f", scalar(params.pad_cap_f)},
        {"term_ohm", positive(params.term_ohm)},
        {"drv_swing_post0_mv", positive(params.drv_swing_post0_mv)},
        {"drv_swing_post7_mv", positive(params.drv_swing_post7_mv)},
        {"drv_edge_ps", positive(params.drv_edge_ps)},
        {"drv_vcm_mv", scalar(params.drv_vcm_mv)},
        {"dcc_codes", list(params.dcc_codes)},
        {"dcc_duty_pct", list(params.dcc_duty_pct)},
        {"det_trip_pct", scalar(params.det_trip_pct)},
        {"det_polarity", [&params](const Words& words) {
             if (words.size() != 1 || (words[0] != "1" && words[0] != "+1" && words[0] != "-1"))
                 return false;
             params.det_polarity = words[0] == "-1" ? -1 : 1;
             return true;
         }},
        {"dsk_codes", list(params.dsk_codes)},
        {"dsk_delay_ps", list(params.dsk_delay_ps)},
        {"dsk_glitch_ps", scalar(params.dsk_glitch_ps)},
        {"trim_codes", list(params.trim_codes)},
        {"trim_offset_mv", list(params.trim_offset_mv)},
        {"slicer_sigma_mv", scalar(params.slicer_sigma_mv)},
        {"slicer_min_input_mv", scalar(params.slicer_min_input_mv)},
        {"noise_mv_rms", scalar(params.noise_mv_rms)},
        {"jitter_ps_rms", scalar(params.jitter_ps_rms)},
    };

    std::map<std::string, int> seen;
    std::string raw;
    int line_number = 0;
    while (std::getline(file, raw)) {
        ++line_number;
        const std::string line = trim(raw.substr(0, raw.find('#')));
        if (line.empty()) continue;

        const auto equals = line.find('=');
        if (equals == std::string::npos) fail(path, line_number, raw, "expected 'name = value'");
        const std::string name = trim(line.substr(0, equals));
        Words words;
        std::istringstream rest(line.substr(equals + 1));
        for (std::string word; rest >> word;) words.push_back(word);

        const auto key = keys.find(name);
        if (key == keys.end()) fail(path, line_number, raw, "unknown key '" + name + "'");
        if (seen.count(name)) fail(path, line_number, raw, "'" + name + "' given twice");
        if (words.empty()) fail(path, line_number, raw, "no value");
        if (!key->second(words)) fail(path, line_number, raw, "bad value for '" + name + "'");
        seen[name] = line_number;
    }
    if (file.bad()) throw std::runtime_error(path + ": read error");

    for (const auto& key : keys)
        if (!seen.count(key.first)) fail(path, 0, "", "missing key '" + key.first + "'");

    // values that no bench can produce
    auto at_least_zero = [&](double value, const char* name) {
        if (value < 0) fail(path, seen[name], "", std::string(name) + " must not be negative");
    };
    at_least_zero(params.line_loss_tangent, "line_loss_tangent");
    at_least_zero(params.line_dc_resistance_ohm, "line_dc_resistance_ohm");
    at_least_zero(params.line_skin_ohm_rootghz, "line_skin_ohm_rootghz");
    at_least_zero(params.pad_cap_f, "pad_cap_f");
    at_least_zero(params.dsk_glitch_ps, "dsk_glitch_ps");
    at_least_zero(params.slicer_sigma_mv, "slicer_sigma_mv");
    at_least_zero(params.slicer_min_input_mv, "slicer_min_input_mv");
    at_least_zero(params.noise_mv_rms, "noise_mv_rms");
    at_least_zero(params.jitter_ps_rms, "jitter_ps_rms");

    check_table(path, "dcc_codes", params.dcc_codes, "dcc_duty_pct", params.dcc_duty_pct);
    check_table(path, "dsk_codes", params.dsk_codes, "dsk_delay_ps", params.dsk_delay_ps);
    check_table(path, "trim_codes", params.trim_codes, "trim_offset_mv", params.trim_offset_mv);
    for (double duty : params.dcc_duty_pct)
        if (!(duty > 0 && duty < 100)) fail(path, seen["dcc_duty_pct"], "", "a duty lies outside 0 to 100%");

    return params;
}

}  // namespace lugvane
