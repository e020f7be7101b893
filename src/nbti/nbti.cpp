#include "nbti/nbti.h"

#include <Eigen/Dense>
#include <toml++/toml.hpp>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <set>
#include <sstream>

namespace dc {

namespace {

constexpr std::array<double, 4> stageExponent{1.0, 1.0 / 3, 1.0 / 4, 1.0 / 6};
constexpr std::array<double, 4> fieldPower{1.0, 2.0 / 3, 1.0 / 2, 2.0 / 3};

double kelvin(double celsius) { return celsius + kelvinAtZeroC; }

toml::table parseToml(const std::string& text, const std::string& source) {
  try {
    return toml::parse(text, source);
  } catch (const toml::parse_error& error) {
    std::ostringstream message;
    message << source << ": " << error.description() << " at line " << error.source().begin.line;
    throw NbtiError(message.str());
  }
}

std::string readFile(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw NbtiError(path + ": cannot read");
  std::stringstream text;
  text << in.rdbuf();
  return text.str();
}

void onlyKeys(const toml::table& table, const std::set<std::string>& known, const std::string& where) {
  for (const auto& [key, value] : table) {
    (void)value;
    if (!known.count(std::string(key.str()))) throw NbtiError(where + ": unknown key '" + std::string(key.str()) + "'");
  }
}

double number(const toml::table& table, const std::string& key, const std::string& where) {
  auto node = table.get(key);
  if (!node) throw NbtiError(where + ": " + key + " is missing");
  auto value = node->value<double>();
  if (!value || !std::isfinite(*value)) throw NbtiError(where + ": " + key + " is not a number");
  return *value;
}

const toml::table& table(const toml::table& root, const std::string& key, const std::string& source) {
  auto found = root.get_as<toml::table>(key);
  if (!found) throw NbtiError(source + ": the [" + key + "] table is missing");
  return *found;
}

std::string text(double value) {
  char out[40];
  std::snprintf(out, sizeof out, "%.17g", value);
  return out;
}

std::string shortText(double value) {
  char out[40];
  std::snprintf(out, sizeof out, "%g", value);
  return out;
}

}  // namespace

bool isExtrapolated(double tempC) { return tempC < calibratedLowC || tempC > calibratedHighC; }

// MODEL FILES

RdModel parseRdModel(const std::string& content, const std::string& source) {
  toml::table root = parseToml(content, source);
  onlyKeys(root, {"stages", "reference", "stress", "target", "paper", "field", "limits"}, source);
  RdModel model;

  const auto& stages = table(root, "stages", source);
  onlyKeys(stages, {"t1_s", "t2_s", "t3_s", "reason"}, source + " [stages]");
  model.boundariesS = {number(stages, "t1_s", source + " [stages]"), number(stages, "t2_s", source + " [stages]"),
                       number(stages, "t3_s", source + " [stages]")};
  if (!(model.boundariesS[0] > 0 && model.boundariesS[0] < model.boundariesS[1] &&
        model.boundariesS[1] < model.boundariesS[2]))
    throw NbtiError(source + ": the stage boundaries must rise from above zero (t1 < t2 < t3)");
  auto reason = stages["reason"].value<std::string>();
  if (!reason || reason->empty()) throw NbtiError(source + ": [stages] needs the reason for its boundaries");
  model.boundariesReason = *reason;

  const auto& reference = table(root, "reference", source);
  onlyKeys(reference, {"tref_c", "time_s"}, source + " [reference]");
  model.trefC = number(reference, "tref_c", source + " [reference]");
  model.referenceTimeS = number(reference, "time_s", source + " [reference]");
  if (!(model.referenceTimeS > 0)) throw NbtiError(source + ": the reference time must be positive");

  const auto& stress = table(root, "stress", source);
  onlyKeys(stress, {"vdd"}, source + " [stress]");
  model.stressVdd = number(stress, "vdd", source + " [stress]");

  if (auto field = root.get_as<toml::table>("field")) {
    onlyKeys(*field, {"e0_v_per_cm", "paper_tox_nm", "kit_tox_nm", "citation"}, source + " [field]");
    FieldFactorSource factor;
    factor.e0VPerCm = number(*field, "e0_v_per_cm", source + " [field]");
    factor.paperToxNm = number(*field, "paper_tox_nm", source + " [field]");
    factor.kitToxNm = number(*field, "kit_tox_nm", source + " [field]");
    auto citation = (*field)["citation"].value<std::string>();
    if (!citation || citation->empty()) throw NbtiError(source + ": [field] needs its citation (title and section)");
    factor.citation = *citation;
    if (!(factor.e0VPerCm > 0 && factor.paperToxNm > 0 && factor.kitToxNm > 0))
      throw NbtiError(source + ": [field] values must be positive");
    model.field = factor;
  }

  auto targets = root.get_as<toml::array>("target");
  if (!targets || targets->size() < 2) throw NbtiError(source + ": at least two [[target]] entries are needed");
  for (const auto& node : *targets) {
    auto entry = node.as_table();
    if (!entry) throw NbtiError(source + ": a [[target]] is not a table");
    onlyKeys(*entry, {"temp_c", "time_s", "shift_mv"}, source + " [[target]]");
    CalibrationTarget target{number(*entry, "temp_c", source + " [[target]]"),
                             number(*entry, "time_s", source + " [[target]]"),
                             number(*entry, "shift_mv", source + " [[target]]")};
    if (!(target.timeS > 0 && target.shiftMv > 0))
      throw NbtiError(source + ": a target needs a positive time and shift");
    model.targets.push_back(target);
  }

  if (auto paper = root.get_as<toml::table>("paper")) {
    onlyKeys(*paper, {"stated_increase_pct"}, source + " [paper]");
    model.statedIncreasePct = number(*paper, "stated_increase_pct", source + " [paper]");
  }
  if (auto limits = root.get_as<toml::table>("limits")) {
    onlyKeys(*limits, {"max_shift_mv"}, source + " [limits]");
    model.maxShiftMv = number(*limits, "max_shift_mv", source + " [limits]");
    if (!(*model.maxShiftMv > 0)) throw NbtiError(source + ": [limits] max_shift_mv must be positive");
  }
  return model;
}

RdModel readRdModel(const std::string& path) { return parseRdModel(readFile(path), path); }

Calibration parseCalibration(const std::string& content, const std::string& source) {
  toml::table root = parseToml(content, source);
  onlyKeys(root, {"calibrated"}, source);
  const auto& calibrated = table(root, "calibrated", source);
  onlyKeys(calibrated, {"scale_mv", "ea_ev"}, source + " [calibrated]");
  Calibration calibration;
  calibration.scaleMv = number(calibrated, "scale_mv", source + " [calibrated]");
  calibration.eaEv = number(calibrated, "ea_ev", source + " [calibrated]");
  if (!(calibration.scaleMv > 0 && calibration.eaEv > 0))
    throw NbtiError(source + ": the scale and Ea must be positive");
  return calibration;
}

Calibration readCalibration(const std::string& path) { return parseCalibration(readFile(path), path); }

std::string writeCalibration(const Calibration& calibration, const std::string& command) {
  std::ostringstream out;
  out << "# Generated by: " << command << "\n"
      << "# Do not edit; run the command again after changing the model file.\n"
      << "[calibrated]\n"
      << "scale_mv = " << text(calibration.scaleMv) << "    # shift at the reference time and temperature\n"
      << "ea_ev = " << text(calibration.eaEv) << "       # activation energy in eV\n";
  return out.str();
}

// CURVE

RdCurve::RdCurve(const std::array<double, 3>& boundariesS, double referenceTimeS, double scaleMv, double fieldRatio) {
  if (!(scaleMv > 0 && referenceTimeS > 0 && fieldRatio > 0))
    throw NbtiError("the curve needs a positive scale, reference time and field ratio");
  // Each stage meets the next at its boundary, from the t^1/6 stage down
  std::array<double, 4> plain{};
  plain[3] = scaleMv / std::pow(referenceTimeS, stageExponent[3]);
  for (int k = 2; k >= 0; --k)
    plain[k] = plain[k + 1] * std::pow(boundariesS[k], stageExponent[k + 1] - stageExponent[k]);
  for (int k = 0; k < 4; ++k) prefactor_[k] = plain[k] * std::pow(fieldRatio, fieldPower[k]);
  for (int k = 0; k < 3; ++k)
    moved_[k] = std::pow(prefactor_[k + 1] / prefactor_[k], 1.0 / (stageExponent[k] - stageExponent[k + 1]));
}

int RdCurve::stage(double equivalentS) const {
  if (!(equivalentS > 0)) throw NbtiError("equivalent time must be positive");
  int lowest = 0;
  double best = prefactor_[0] * std::pow(equivalentS, stageExponent[0]);
  for (int k = 1; k < 4; ++k) {
    double value = prefactor_[k] * std::pow(equivalentS, stageExponent[k]);
    if (value < best) {
      best = value;
      lowest = k;
    }
  }
  return lowest + 1;
}

double RdCurve::shiftMv(double equivalentS) const {
  if (equivalentS == 0) return 0;
  int k = stage(equivalentS) - 1;
  return prefactor_[k] * std::pow(equivalentS, stageExponent[k]);
}

double RdCurve::exponent(int stage) const {
  if (stage < 1 || stage > 4) throw NbtiError("no stage " + std::to_string(stage));
  return stageExponent[stage - 1];
}

std::array<double, 3> RdCurve::movedBoundaries() const { return moved_; }

double arrheniusRatio(double tempC, double eaEv, double trefC) {
  if (!(kelvin(tempC) > 0)) throw NbtiError("temperature below absolute zero");
  return std::exp(eaEv / boltzmannEvPerK * (1.0 / kelvin(trefC) - 1.0 / kelvin(tempC)));
}

// PROFILES

double TemperatureProfile::at(double seconds) const {
  if (kind == Kind::Constant) return tempC;
  constexpr double pi = 3.14159265358979323846;
  return 0.5 * (tmaxC + trefC) + 0.5 * (tmaxC - trefC) * std::sin(2 * pi * frequencyHz * seconds);
}

std::vector<std::string> TemperatureProfile::extrapolationFlags() const {
  std::vector<std::string> flags;
  auto check = [&](double value, const std::string& what) {
    if (isExtrapolated(value))
      flags.push_back(what + " " + shortText(value) + " C lies outside -40 to 125 C: model extrapolation");
  };
  if (kind == Kind::Constant) {
    check(tempC, "profile temperature");
  } else {
    check(trefC, "profile low temperature");
    check(tmaxC, "profile high temperature");
  }
  return flags;
}

double simpson(double (*function)(double, const void*), const void* context, double from, double to, int intervals) {
  if (intervals < 2 || intervals % 2) throw NbtiError("Simpson's rule needs an even count of intervals");
  if (to == from) return 0;
  const double h = (to - from) / intervals;
  double sum = function(from, context) + function(to, context);
  for (int i = 1; i < intervals; ++i) sum += (i % 2 ? 4.0 : 2.0) * function(from + i * h, context);
  return sum * h / 3.0;
}

namespace {

struct RatioContext {
  const TemperatureProfile* profile;
  double eaEv;
  double trefC;
};

double ratioAt(double seconds, const void* context) {
  const auto* c = static_cast<const RatioContext*>(context);
  return arrheniusRatio(c->profile->at(seconds), c->eaEv, c->trefC);
}

void checkProfile(const TemperatureProfile& profile) {
  if (profile.kind == TemperatureProfile::Kind::Sinusoid && !(profile.frequencyHz > 0))
    throw NbtiError("a sinusoidal profile needs a positive frequency");
}

}  // namespace

double periodIntegral(const TemperatureProfile& profile, double eaEv, double trefC) {
  checkProfile(profile);
  if (profile.kind != TemperatureProfile::Kind::Sinusoid) throw NbtiError("only a sinusoid has a period");
  RatioContext context{&profile, eaEv, trefC};
  return simpson(ratioAt, &context, 0.0, 1.0 / profile.frequencyHz);
}

double partPeriodIntegral(const TemperatureProfile& profile, double lengthS, double eaEv, double trefC) {
  checkProfile(profile);
  RatioContext context{&profile, eaEv, trefC};
  return simpson(ratioAt, &context, 0.0, lengthS);
}

double equivalentTime(const TemperatureProfile& profile, double lifetimeS, double eaEv, double trefC) {
  checkProfile(profile);
  if (!(lifetimeS >= 0)) throw NbtiError("lifetime must not be negative");
  RatioContext context{&profile, eaEv, trefC};
  if (profile.kind == TemperatureProfile::Kind::Constant) return simpson(ratioAt, &context, 0.0, lifetimeS);
  const double period = 1.0 / profile.frequencyHz;
  const double whole = std::floor(lifetimeS / period);
  const double rest = lifetimeS - whole * period;
  return whole * periodIntegral(profile, eaEv, trefC) + partPeriodIntegral(profile, rest, eaEv, trefC);
}

double stressedShiftMv(const RdCurve& curve, double duty, double equivalentS) {
  if (!(duty >= 0 && duty <= 1)) throw NbtiError("stress duty must lie between 0 and 1");
  return curve.shiftMv(duty * equivalentS);
}

double fieldRatio(const FieldFactorSource& source, double missionVdd, double paperVdd) {
  // Oxide field in V/cm from volts over nanometres
  auto term = [&](double vdd, double toxNm) {
    double field = vdd / (toxNm * 1e-7);
    return field * std::exp(field / source.e0VPerCm);
  };
  return term(missionVdd, source.kitToxNm) / term(paperVdd, source.paperToxNm);
}

// CALIBRATION

CalibrationReport reproduce(const RdModel& model, const Calibration& calibration) {
  CalibrationReport report;
  report.result = calibration;
  RdCurve curve(model.boundariesS, model.referenceTimeS, calibration.scaleMv);
  for (const auto& target : model.targets) {
    CalibrationReport::Row row;
    row.target = target;
    row.equivalentS = target.timeS * arrheniusRatio(target.tempC, calibration.eaEv, model.trefC);
    row.stage = curve.stage(row.equivalentS);
    row.reproducedMv = curve.shiftMv(row.equivalentS);
    row.residual = (row.reproducedMv - target.shiftMv) / target.shiftMv;
    report.rows.push_back(row);
  }
  report.recomputedIncreasePct = (report.rows[1].reproducedMv - report.rows[0].reproducedMv) /
                                 report.rows[0].reproducedMv * 100.0;
  return report;
}

CalibrationReport calibrate(const RdModel& model) {
  const std::size_t n = model.targets.size();
  if (n < 2) throw NbtiError("calibration needs at least two targets");
  // Unknowns: log of the scale and Ea; residuals: log of reproduced over target
  Eigen::Vector2d x(std::log(model.targets.front().shiftMv), 0.1);
  Eigen::VectorXd residual(n);
  Eigen::MatrixXd jacobian(n, 2);
  for (int iteration = 1; iteration <= calibrationIterations; ++iteration) {
    RdCurve curve(model.boundariesS, model.referenceTimeS, std::exp(x[0]));
    for (std::size_t i = 0; i < n; ++i) {
      const auto& target = model.targets[i];
      double inverseTemps = (1.0 / kelvin(model.trefC) - 1.0 / kelvin(target.tempC)) / boltzmannEvPerK;
      double equivalent = target.timeS * std::exp(x[1] * inverseTemps);
      residual[i] = std::log(curve.shiftMv(equivalent)) - std::log(target.shiftMv);
      jacobian(i, 0) = 1.0;
      jacobian(i, 1) = curve.exponent(curve.stage(equivalent)) * inverseTemps;
    }
    if (residual.cwiseAbs().maxCoeff() < calibrationResidual) {
      CalibrationReport report = reproduce(model, {std::exp(x[0]), x[1]});
      report.iterations = iteration - 1;
      return report;
    }
    Eigen::ColPivHouseholderQR<Eigen::MatrixXd> qr(jacobian);
    if (qr.rank() < 2) break;
    x += qr.solve(-residual);
    if (!x.allFinite()) break;
  }
  std::ostringstream message;
  message << "calibration did not converge in " << calibrationIterations
          << " Gauss-Newton iterations: the targets cannot be met by one scale and one Ea (largest log residual "
          << residual.cwiseAbs().maxCoeff() << ")";
  throw NbtiError(message.str());
}

std::string calibrationTable(const RdModel& model, const CalibrationReport& report, const std::string& command) {
  std::ostringstream out;
  char line[256];
  out << "Calibration by `" << command << "` after " << report.iterations << " Gauss-Newton iterations.\n\n";
  out << "| Figure | Value |\n|---|---|\n";
  std::snprintf(line, sizeof line, "| scale (shift at %g s and %g C) | %.6f mV |\n", model.referenceTimeS, model.trefC,
                report.result.scaleMv);
  out << line;
  std::snprintf(line, sizeof line, "| Ea | %.6f eV |\n", report.result.eaEv);
  out << line;
  for (const auto& row : report.rows) {
    std::snprintf(line, sizeof line,
                  "| %g C, %g s: target %.2f mV | reproduced %.6f mV, residual %+.2e, stage %d, equivalent time %.6g s |\n",
                  row.target.tempC, row.target.timeS, row.target.shiftMv, row.reproducedMv, row.residual, row.stage,
                  row.equivalentS);
    out << line;
  }
  std::snprintf(line, sizeof line, "| relative increase, recomputed from the reproduced shifts | %.2f %% |\n",
                report.recomputedIncreasePct);
  out << line;
  std::snprintf(line, sizeof line, "| relative increase, as stated in Section IV (printed, not gated) | %g %% |\n",
                model.statedIncreasePct);
  out << line;
  std::snprintf(line, sizeof line, "\nStage boundaries t1, t2, t3 = %g, %g, %g s: ", model.boundariesS[0],
                model.boundariesS[1], model.boundariesS[2]);
  out << line << model.boundariesReason << ".\n";
  out << "No recovery credit is given, so every shift is the reaction-diffusion upper bound for its duty.\n";
  if (model.field)
    out << "Field factor from E0 and both oxide thicknesses (" << model.field->citation << ").\n";
  else
    out << "Field factor 1: the curve is applied unchanged at the mission's stress voltage, because no cited E0 and "
           "oxide thicknesses are given.\n";
  return out.str();
}

}  // namespace dc
