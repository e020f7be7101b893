#pragma once

#include <array>
#include <optional>
#include <stdexcept>
#include <string>
#include <vector>

namespace dc {

struct NbtiError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

constexpr double boltzmannEvPerK = 8.617333262e-5;
constexpr double kelvinAtZeroC = 273.15;
constexpr double secondsPerYear = 365.25 * 86400.0;

// Temperatures outside this range are model extrapolation
constexpr double calibratedLowC = -40.0;
constexpr double calibratedHighC = 125.0;
bool isExtrapolated(double tempC);

// THE MODEL FILE

struct FieldFactorSource {
  double e0VPerCm = 0;            // field acceleration constant
  double paperToxNm = 0;
  double kitToxNm = 0;
  std::string citation;           // title and section
};

struct CalibrationTarget {
  double tempC = 0;
  double timeS = 0;
  double shiftMv = 0;
};

struct RdModel {
  std::array<double, 3> boundariesS{1e-6, 1e-3, 1.0};   // t1, t2, t3
  std::string boundariesReason;
  double trefC = 25;
  double referenceTimeS = 1000;
  double stressVdd = 1.2;
  std::optional<FieldFactorSource> field;
  std::vector<CalibrationTarget> targets;
  double statedIncreasePct = 0;
  std::optional<double> maxShiftMv;
};

// Throws NbtiError on a missing or garbled file, an unknown key or a value out of range.
RdModel readRdModel(const std::string& path);
RdModel parseRdModel(const std::string& text, const std::string& source);

struct Calibration {
  double scaleMv = 0;             // shift at the reference time and temperature
  double eaEv = 0;                // activation energy, in eV
};
Calibration readCalibration(const std::string& path);
Calibration parseCalibration(const std::string& text, const std::string& source);
std::string writeCalibration(const Calibration& calibration, const std::string& command);

// THE CURVE

// Threshold shift against equivalent stress time: four power laws with exponents
// 1, 1/3, 1/4 and 1/6 joined where they meet. Stage k carries fieldRatio^p(k) with
// p = 1, 2/3, 1/2, 2/3, which moves the joins to t1 R^-1/2, t2 R^-2 and t3 R^2.
// The curve is the lowest of the four laws at every time, so a stage whose joins
// cross drops out by itself.
class RdCurve {
 public:
  RdCurve(const std::array<double, 3>& boundariesS, double referenceTimeS, double scaleMv,
          double fieldRatio = 1.0);
  double shiftMv(double equivalentS) const;
  int stage(double equivalentS) const;                 // 1 to 4
  double exponent(int stage) const;
  std::array<double, 3> movedBoundaries() const;      // where the stages would join, before any is dropped
 private:
  std::array<double, 4> prefactor_{};
  std::array<double, 3> moved_{};
};

// Ratio of the diffusion rate at tempC to that at trefC.
double arrheniusRatio(double tempC, double eaEv, double trefC);

// TEMPERATURE PROFILES

struct TemperatureProfile {
  enum class Kind { Constant, Sinusoid };
  Kind kind = Kind::Constant;
  double tempC = 25;              // constant
  double trefC = 25;              // sinusoid, its low point
  double tmaxC = 125;             // sinusoid, its high point
  double frequencyHz = 0;         // sinusoid
  double at(double seconds) const;
  std::vector<std::string> extrapolationFlags() const;
};

// Composite Simpson over [from, to] with a fixed count of intervals.
constexpr int simpsonIntervals = 4096;
double simpson(double (*function)(double, const void*), const void* context, double from, double to,
               int intervals = simpsonIntervals);

// Equivalent time at trefC of a lifetime under a profile: the integral of the
// Arrhenius ratio. A sinusoid is integrated over one period and multiplied by the
// whole periods, then the part period is added.
double equivalentTime(const TemperatureProfile& profile, double lifetimeS, double eaEv, double trefC);
double periodIntegral(const TemperatureProfile& profile, double eaEv, double trefC);
double partPeriodIntegral(const TemperatureProfile& profile, double lengthS, double eaEv, double trefC);

// Shift of a device stressed for a share duty of its lifetime, with no recovery credit.
double stressedShiftMv(const RdCurve& curve, double duty, double equivalentS);

// Ratio of the oxide-field terms Eox exp(Eox / E0) of the mission and of the paper.
double fieldRatio(const FieldFactorSource& source, double missionVdd, double paperVdd);

// CALIBRATION

struct CalibrationReport {
  Calibration result;
  int iterations = 0;
  struct Row {
    CalibrationTarget target;
    int stage = 0;
    double equivalentS = 0;
    double reproducedMv = 0;
    double residual = 0;          // relative
  };
  std::vector<Row> rows;
  double recomputedIncreasePct = 0;   // from the reproduced shifts of the first two targets
};

// Gauss-Newton on the log residuals for the log scale and Ea, at most 50
// iterations, until every residual is under 1e-9. Throws NbtiError when it does not converge.
constexpr int calibrationIterations = 50;
constexpr double calibrationResidual = 1e-9;
CalibrationReport calibrate(const RdModel& model);

// The table that calibrate prints, in Markdown.
std::string calibrationTable(const RdModel& model, const CalibrationReport& report, const std::string& command);

// Reproduces the targets with a given calibration, as the read-back does.
CalibrationReport reproduce(const RdModel& model, const Calibration& calibration);

}  // namespace dc
